* trawlib unseen-point bench for {cell} at {corner}
.lib {models} {section}
.include {netlist}
.temp {temp}
.options {options}

{supplies}
{drivers}

xdut {ports} {cell}

* ammeter in series with the load
vmeter {output} loadnode 0
cload loadnode 0 {load}

.end
