* trawlib second simulation: supply energy of {chain} over its vectors
.lib {models} {section}
{includes}
.temp {temp}
.options {options}

vsupply vdd 0 {vdd}
vground vss 0 0
{sources}

{instances}

* supply charge in fC
fcharge charge 0 vsupply 1
ccharge charge 0 1f
.ic v(charge)=0

* run past the end of the sequence
.tran {step} {finish} 0 {step}

.meas tran charge_end find v(charge) at={stop}
.meas tran energy param='{vdd}*charge_end*1e-15'
.end
