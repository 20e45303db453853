* trawlib point deck for {cell} at {corner}
.lib {models} {section}
.include {netlist}
.temp {temp}
.options {options}

vvdd vdd 0 {vdd}
vvss vss 0 0
{inputs}

xdut {ports} {cell}
cload {output} 0 {load}

.end
