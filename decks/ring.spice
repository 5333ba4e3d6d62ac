* Judro ring bench and direct chain: ${cell}${variant}
* ----------------------------------------------------------------------------
* ring.spice  Ring oscillator and direct chain on separate supplies
* ----------------------------------------------------------------------------
* Generated decks fill the fields below; sources are set by alter before
* every analysis, so the values here only serve the first load.

* ----------------------------------------------------------------------------
* Models and cells
* ----------------------------------------------------------------------------
${models}
${netlists}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vddr   vddr  0  dc ${vdd}
vddc   vddc  0  dc ${vdd}

* Both sources start low and stay there until a run moves their delay.
ven    en    0  dc 0 pulse(0 ${vdd} 1 ${slew} ${slew} 1 2)
vin    cin   0  dc 0 pulse(0 ${vdd} 1 ${slew} ${slew} 1 2)

* ----------------------------------------------------------------------------
* Ring: enable gate and ${like_stages} like stages
* ----------------------------------------------------------------------------
${ring}

* ----------------------------------------------------------------------------
* Direct chain: shaping stage and ${chain_stages} like stages
* ----------------------------------------------------------------------------
${chain}

* ----------------------------------------------------------------------------
* Gate loads of the differencing pair
* ----------------------------------------------------------------------------
${loads}

.end
