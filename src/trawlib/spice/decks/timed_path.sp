* trawlib timed path of {chain} from {input} to {output}
.lib {models} {section}
{includes}
.temp {temp}
.options {options}

{supplies}
{sources}
{instances}

.tran {step} {finish} 0 {step}

* one edge each way at the path input, and the level of the output before, between and after them
.meas tran delay_rise trig v({input}) val={half} rise={edge} targ v({output}) val={half} {rise_output}=1 td={rise_start}
.meas tran delay_fall trig v({input}) val={half} fall={edge} targ v({output}) val={half} {fall_output}=1 td={fall_start}
.meas tran level_start find v({output}) at={rise_start}
.meas tran level_between find v({output}) at={fall_start}
.meas tran level_end find v({output}) at={stop}
{extra}
.end
