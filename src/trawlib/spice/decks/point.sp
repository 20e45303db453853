* trawlib point deck for {cell} at {corner}
.lib {models} {section}
.include {netlist}
.temp {temp}
.options {options}

{supplies}
{inputs}

xdut {ports} {cell}
cload {output} 0 {load}

.end
