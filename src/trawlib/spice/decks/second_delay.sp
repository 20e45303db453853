* trawlib second simulation: delay of {cell} from {pin} to {output}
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

* third and fourth input edges
.meas tran cell_rise trig v({pin}) val={half} {rise_cause}=2 targ v({output}) val={half} rise=2
.meas tran cell_fall trig v({pin}) val={half} {fall_cause}=2 targ v({output}) val={half} fall=2
.end
