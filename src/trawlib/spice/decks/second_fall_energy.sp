* trawlib second simulation: internal energy of {cell} with {output} falling from {pin}
.lib {models} {section}
.include {netlist}
.temp {temp}
.options {options}

{supplies}
{sources}
xcell {ports} {cell}
cload {output} 0 {load}

* static copy in the state before the edge
{still_sources}
xstill {still_ports} {cell}

* supply charge in fC
{supply_charge}
ccharge charge 0 1f
.ic v(charge)=0

* run past the last window
.tran {step} {finish} 0 {step}

.meas tran charge_start find v(charge) at={start}
.meas tran charge_end find v(charge) at={end}
.meas tran leakage find i(vstill) at={start}
.meas tran fall_power param='{rail}*((charge_end-charge_start)*1e-15+leakage*{window})'
.end
