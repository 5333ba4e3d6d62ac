* Judro cell arcs: ${cell}
* ----------------------------------------------------------------------------
* arc.spice  One cell with ramped inputs and an output load
* ----------------------------------------------------------------------------
* Generated decks fill the fields below. Input levels, the ramp and the load
* are set by alter before every analysis, so the values here only serve the
* first load.

* ----------------------------------------------------------------------------
* Models and cell
* ----------------------------------------------------------------------------
${models}
${netlist}

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
* The n-well ties to the supply node, so its current is in the supply's.
vpwr   vpwr  0  dc ${vdd}

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
${inputs}

* ----------------------------------------------------------------------------
* Cell and load
* ----------------------------------------------------------------------------
${instance}
cload  ${output}  0  ${load}

.end
