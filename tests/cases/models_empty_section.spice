* Model file whose tt section holds comments alone
.lib tt
* no model here
.endl tt
