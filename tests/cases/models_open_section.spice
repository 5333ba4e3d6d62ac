* Model file whose tt section is never closed by .endl
.lib tt
.param stub=1
