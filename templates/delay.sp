{head}
{sources}
cload {output} 0 {load}
.control
{blocks}
.endc
.end
