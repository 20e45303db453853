* trawlib second simulation: output transition of {cell} from {pin} to {output}
.lib {models} {section}
.include {netlist}
.temp {temp}
.options {options}

{supplies}
{sources}
xcell {ports} {cell}
cload {output} 0 {load}

* run past the last window
.tran {step} {finish} 0 {step}

* second rise and fall of the output
.meas tran rise_transition trig v({output}) val={low} rise=2 targ v({output}) val={high} rise=2
.meas tran fall_transition trig v({output}) val={high} fall=2 targ v({output}) val={low} fall=2
.end
