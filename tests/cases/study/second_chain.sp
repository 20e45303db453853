* trawlib second simulation: supply energy of {chain} over its vectors
.lib {models} {section}
{includes}
.temp {temp}
.options {options}

{supplies}
{sources}

{instances}

* supply charge in fC
{supply_charge}
ccharge charge 0 1f
.ic v(charge)=0

* run past the end of the sequence
.tran {step} {finish} 0 {step}

.meas tran charge_end find v(charge) at={stop}
.meas tran energy param='{rail}*charge_end*1e-15'
.end
