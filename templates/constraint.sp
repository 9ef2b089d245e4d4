{head}
* Five gmin steps reach the operating point of the undecided storage loops in
* half the iterations. Stress decks keep the default, because an undriven
* stack node settles elsewhere with it.
.option gminsteps=5
{sources}
cload {output} 0 {load}
.control
{stops}tran {step} {stop}
{resume}{measures}
.endc
.end
