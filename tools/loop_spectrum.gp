# The loop note's spectrum plot (doc/loop.md, section Spectrum): the power
# per bin that `sucsize fft -spectrum` writes, over the Nyquist band and
# around fs/4. Run by `make loop-plot`, which names the data and the PNG:
#   gnuplot -e "data='build/loop/spectrum_tt.txt'; out='doc/loop_spectrum_tt.png'" tools/loop_spectrum.gp
if (!exists("data") || !exists("out")) { print "loop_spectrum.gp: set data and out"; exit 1 }
set terminal pngcairo size 1000,700 font ",10"
set output out
set multiplot layout 2,1 title "Closed fs/4 loop around the extracted quantizer, tt: 2048 decisions, periodic Hann window"
set grid
set ylabel "power per bin (dBFS)"
set yrange [-140:0]
set xlabel "frequency (MHz), fs = 200 MHz"
set xrange [0:100]
set arrow 1 from 46,-140 to 46,0 nohead dt 2 lc rgb "gray40"
set arrow 2 from 54,-140 to 54,0 nohead dt 2 lc rgb "gray40"
plot data using 2:3 with lines lc rgb "navy" title "the Nyquist band (dashed: 46 to 54 MHz, the lower plot)"
unset arrow 1
unset arrow 2
set xrange [46:54]
set arrow 3 from 49.21875,-140 to 49.21875,0 nohead dt 3 lc rgb "red"
set arrow 4 from 50.78125,-140 to 50.78125,0 nohead dt 3 lc rgb "red"
plot data using 2:3 with linespoints pt 7 ps 0.5 lc rgb "navy" title "around fs/4 (dotted: the band fs/4 +- fs/256)"
unset multiplot
