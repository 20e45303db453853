* trawlib second simulation: hidden energy of {cell} pin {pin} with {output} still
.lib {models} {section}
.include {netlist}
.temp {temp}
.options {options}

{supplies}
{sources}
xcell {ports} {cell}
cload {output} 0 {load}

* static copies with the pin low and high
{low_sources}
xlow {low_ports} {cell}
{high_sources}
xhigh {high_ports} {cell}

* supply charge in fC
{supply_charge}
ccharge charge 0 1f
.ic v(charge)=0

* run past the last window
.tran {step} {finish} 0 {step}

.meas tran charge_rise find v(charge) at={rise_start}
.meas tran charge_fall find v(charge) at={fall_start}
.meas tran charge_stop find v(charge) at={stop}
.meas tran leakage_low find i(vlow) at={rise_start}
.meas tran leakage_high find i(vhigh) at={fall_start}
.meas tran rise_power param='{rail}*((charge_fall-charge_rise)*1e-15+leakage_low*{window})'
.meas tran fall_power param='{rail}*((charge_stop-charge_fall)*1e-15+leakage_high*{window})'
.end
