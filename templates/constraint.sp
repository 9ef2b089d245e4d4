{head}
{sources}
cload {output} 0 {load}
.control
tran {step} {stop}
{measures}
.endc
.end
