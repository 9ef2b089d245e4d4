{head}
* The operating point goes straight to gmin stepping. On the aged NOR2xp33 at
* a 7 ps slew with one drawn shift set, the first Newton solve ended at
* v(y) = 8.6e15 V without an error and the transient then stopped at 10 fs.
.option noopiter
{sources}
cload {output} 0 {load}
.control
{blocks}
.endc
.end
