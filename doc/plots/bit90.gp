# plots of bit90's datasheet from the columns that doc/plots/bit90_data.tcl writes
#   gnuplot -e "data='DIR'" doc/plots/bit90.gp
if (!exists("data")) data = 'build/plots'
set terminal pngcairo size 640,400 font ",10" noenhanced
set grid
set xlabel "frequency (GHz)"
set xrange [57:64]
corners = "tt ss_hot ff_cold"
file(i) = sprintf("%s/%s.dat", data, word(corners, i))

set output 'doc/plots/bit90_phase.png'
set key bottom right
set ylabel "relative phase, D = 1 minus D = 0 (deg)"
set yrange [82:98]
set arrow 1 from 57,84 to 64,84 nohead dashtype 2
set arrow 2 from 57,96 to 64,96 nohead dashtype 2
plot for [i=1:3] file(i) using 1:2 with linespoints linecolor i title word(corners, i)

unset arrow 1
unset arrow 2
set output 'doc/plots/bit90_loss.png'
set key bottom right
set ylabel "insertion loss (dB)"
set yrange [0:6]
set arrow 1 from 57,5 to 64,5 nohead dashtype 2
plot for [i=1:3] file(i) using 1:3 with linespoints linecolor i title word(corners, i)." D = 0", \
     for [i=1:3] file(i) using 1:4 with linespoints linecolor i dashtype 3 title word(corners, i)." D = 1"

unset arrow 1
set output 'doc/plots/bit90_return.png'
set key top right
set ylabel "return loss, worse of input and output (dB)"
set yrange [0:40]
set arrow 1 from 57,10 to 64,10 nohead dashtype 2
plot for [i=1:3] file(i) using 1:($5 < $7 ? $5 : $7) with linespoints linecolor i title word(corners, i)." D = 0", \
     for [i=1:3] file(i) using 1:($6 < $8 ? $6 : $8) with linespoints linecolor i dashtype 3 title word(corners, i)." D = 1"
