* trawlib second simulation: internal energy of {cell} with {output} rising from {pin}
.lib {models} {section}
.include {netlist}
.temp {temp}
.options {options}

vsupply vdd 0 {vdd}
vground vss 0 0
{sources}
xcell {ports} {cell}
cload {output} 0 {load}

* static copy in the state before the edge
vstill still_vdd 0 {vdd}
{still_sources}
xstill {still_ports} {cell}

* supply charge in fC
fcharge charge 0 vsupply 1
ccharge charge 0 1f
.ic v(charge)=0

* run past the last window
.tran {step} {finish} 0 {step}

.meas tran charge_start find v(charge) at={start}
.meas tran charge_end find v(charge) at={end}
.meas tran leakage find i(vstill) at={start}
.meas tran out_start find v({output}) at={start}
.meas tran out_end find v({output}) at={end}
.meas tran rise_power param='{vdd}*((charge_end-charge_start)*1e-15+leakage*{window})-{vdd}*{load}*(out_end-out_start)'
.end
