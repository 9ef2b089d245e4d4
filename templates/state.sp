{head}
{sources}
cload {output} 0 {load}
.control
tran {step} {stop} 0 {max_step}
{measures}
.endc
.end
