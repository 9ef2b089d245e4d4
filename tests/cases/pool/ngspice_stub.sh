# Stands in for "ngspice -b deck.sp" in the pool tests. A tran step of 1p or
# less converges and prints the step in ps and vout. A larger step, or no tran
# line, stops the way ngspice stops near a threshold. A deck line
# "* stub error: TEXT" fails with TEXT instead.
deck=$2

error=$(sed -n 's/^\* stub error: //p' "$deck")
if [ -n "$error" ]; then
    echo "Error: $error"
    exit 1
fi

step=$(sed -n 's/^tran \([0-9.]*\)p .*/\1/p' "$deck")
if [ -n "$step" ] && awk -v step="$step" 'BEGIN { exit !(step <= 1) }'; then
    echo "gwres step $step"
    echo "gwres vout 0.5"
    exit 0
fi
echo 'doAnalyses: TRAN:  Timestep too small; time = 1.2e-10, timestep = 1.25e-22: trouble with node "out"'
echo "tran simulation(s) aborted"
exit 1
