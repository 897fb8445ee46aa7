# datasheet plots from doc/data, drawn by make datasheet
set terminal pngcairo size 640,400 font "sans,10"
set datafile separator ","
set datafile columnheaders
set termoption noenhanced
set grid

set output "doc/spectrum_tt.png"
set title "Output spectrum at tt, 14.3 MHz single sideband, extracted core"
set xlabel "offset from 915.2 MHz (MHz)"
set ylabel "power into 100 ohm (dBm)"
set yrange [-120:0]
plot "doc/data/spectrum_tt.csv" using 1:(-120):(0):($2 + 120) with vectors nohead linewidth 3 notitle

set output "doc/trim_sweep.png"
set title "Image rejection against trim code, skewed die, extracted core"
set xlabel "trim code"
set ylabel "image rejection (dBc)"
set yrange [0:80]
set xtics 1
plot "doc/data/trim_sweep.csv" using 1:2 with linespoints title "tt", \
     "" using 1:3 with linespoints title "ss_cold", \
     30 with lines dashtype 2 title "limit"
set xtics autofreq

set output "doc/yield.png"
set title "Mismatch, fixed-seed samples, extracted core"
set xlabel "image rejection (dBc)"
set ylabel "carrier (dBc)"
set xrange [25:75]
set yrange [-60:-25]
set arrow 1 from 30, graph 0 to 30, graph 1 nohead dashtype 2
plot "doc/data/yield_tt.csv" using 2:3 with points pointtype 7 pointsize 0.6 title "100 samples at tt", \
     "doc/data/yield_ss_cold.csv" using 2:3 with points pointtype 5 pointsize 0.8 title "16 samples at ss_cold", \
     -30 with lines dashtype 2 title "limits"
unset arrow 1
set xrange [*:*]

set output "doc/corners.png"
set xlabel ""
set xrange [-0.5:4.5]
set multiplot layout 1,2 title "Modulator over the corners, extracted core"
set title "image rejection"
set ylabel "dBc"
set yrange [0:60]
plot "doc/data/corners.csv" using 0:3:xtic(1) with linespoints pointtype 7 notitle, 30 with lines dashtype 2 notitle
set title "output power"
set ylabel "dBm into 100 ohm"
set yrange [-20:-10]
plot "doc/data/corners.csv" using 0:2:xtic(1) with linespoints pointtype 7 notitle, -18 with lines dashtype 2 notitle
unset multiplot
set xtics autofreq

set output "doc/qpsk_spectrum.png"
set title "Filtered QPSK through the model, 1 Msymbol/s, roll-off 0.35"
set xlabel "offset from the LO (MHz)"
set ylabel "density against its peak (dB)"
set xrange [-4:4]
set yrange [-130:5]
set object 1 rectangle from 1.5, graph 0 to 2.5, graph 1 fillstyle transparent solid 0.1 noborder
set object 2 rectangle from -2.5, graph 0 to -1.5, graph 1 fillstyle transparent solid 0.1 noborder
plot "doc/data/qpsk_spectrum.csv" using 1:2 with lines title "model output", \
     "" using 1:3 with lines dashtype 2 title "baseband input"
