* Judro timed path: ${top}
* ----------------------------------------------------------------------------
* path.spice  Mapped design on extracted cells, with port loads
* ----------------------------------------------------------------------------
* Generated decks fill the fields below. Every input is set by alter before
* each analysis, to its level or to the start's ramp, so the values here
* only serve the first load.

* ----------------------------------------------------------------------------
* Models and cells
* ----------------------------------------------------------------------------
${models}
${netlists}

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
vpwr   vpwr  0  dc ${vdd}

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
${inputs}

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------
${cells}

* ----------------------------------------------------------------------------
* Output loads
* ----------------------------------------------------------------------------
${loads}

.end
