* trawlib leakage check of {cell} at {corner}, {count} input states
.lib {models} {section}
.include {netlist}
.temp {temp}
.options gmin={gmin}

* each state is a copy of the cell on sources of its own
* a 0 V ammeter from each source to its pin reads the current the source delivers
{states}

.end
