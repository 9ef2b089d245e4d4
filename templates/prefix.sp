{head}
* Same gmin steps as the probes that start from this state, so the state is
* the one the full prefix would reach.
.option gminsteps=5
{sources}
cload {output} 0 {load}
.control
* Keep only the last time points: tstart just before the stop time, with the
* step limit given, because ngspice otherwise limits the step to a fiftieth
* of the saved span.
tran {step} {stop} {start} {step}
echo "gwstate begin"
print line all
echo "gwstate end"
.endc
.end
