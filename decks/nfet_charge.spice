* Judro gate charge bench
* ----------------------------------------------------------------------------
* nfet_charge.spice  Gate charge of one device over a supply ramp
* ----------------------------------------------------------------------------
* Generated decks fill the fields below. The gate pulse is set by alter
* before every analysis, so the values here only serve the first load.

* ----------------------------------------------------------------------------
* Models
* ----------------------------------------------------------------------------
${models}

* ----------------------------------------------------------------------------
* Gate drive
* ----------------------------------------------------------------------------
* The gate rests low until a run moves the delay of the pulse.
vgate  gate  0  dc 0 pulse(0 ${vdd} 1 1n 1n 1 2)

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
* Source, drain and body are held at ground.
${device}

.end
