* trawlib chain deck for {chain} at {corner}
.lib {models} {section}
{includes}
.temp {temp}
.options {options}

{supplies}
{sources}

{instances}

.end
