# Histograms of the fit report, drawn from the data files gatewear age writes.
# gnuplot -e "folder='lib/aged10y/tt'" doc/fit_histograms.gp
if (!exists("folder")) folder = "lib/aged10y/tt"
set terminal pngcairo size 1000,420 font ",10"
set output folder."/fit_histograms.png"
set multiplot layout 1,2
set style data histograms
set style histogram clustered gap 1
set style fill solid 0.8 border -1
set boxwidth 0.9
set xtics rotate by -45 scale 0
set ylabel "points"
set key top left

set title "Error on unseen points (%)"
plot folder."/fit_errors.dat" using 3:xtic(2) title "paper's form", "" using 4 title "with slew term"

set title "Traditional overestimate of the increase against the form (%)"
plot folder."/fit_overestimates.dat" using 3:xtic(2) title "points" lc rgb "#a03030"
unset multiplot
