* trawlib second simulation: input capacitance of {cell} pin {pin}
.lib {models} {section}
.include {netlist}
.temp {temp}
.options {options}

{supplies}
{sources}
xcell {ports} {cell}
cload {output} 0 {load}

* charge from the pin source in fC
fcharge charge 0 {pin_source} 1
ccharge charge 0 1f
.ic v(charge)=0

* run past the last window
.tran {step} {finish} 0 {step}

.meas tran charge_rise find v(charge) at={rise_start}
.meas tran charge_fall find v(charge) at={fall_start}
.meas tran charge_stop find v(charge) at={stop}
* the whole charge of each edge over the rail, and the whole charge of a rise times the rail
.meas tran rise_capacitance param='(charge_fall-charge_rise)*1e-15/{rail}'
.meas tran fall_capacitance param='(charge_fall-charge_stop)*1e-15/{rail}'
.meas tran input_rise_energy param='(charge_fall-charge_rise)*1e-15*{rail}'
.end
