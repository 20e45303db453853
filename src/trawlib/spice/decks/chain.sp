* trawlib chain deck for {chain} at {corner}
.lib {models} {section}
{includes}
.temp {temp}
.options {options}

vvdd vdd 0 {vdd}
vvss vss 0 0
{sources}

{instances}

.end
