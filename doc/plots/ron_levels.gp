# On-resistance against signal level
set terminal pngcairo size 800,500 font "sans,10" noenhanced
set output output
set title heading
set label 1 caption."\n".made at screen 0.5, 0.05 center font "sans,8"
set bmargin 7
set xlabel "bus level (V)"
set ylabel "on-resistance (ohm)"
set xrange [0.4:4.6]
set offsets 0, 0, graph 0.1, graph 0.1
set grid
set key outside right top
corners = "tt slow fast"

plot for [i=1:3] sprintf("%s/ron_%s.dat", work, word(corners, i)) using 1:2 with linespoints \
         linecolor i pointtype 7 pointsize 0.6 title word(corners, i)." static", \
     for [i=1:3] sprintf("%s/ron_%s.dat", work, word(corners, i)) using 1:3 with lines \
         linecolor i dashtype 2 title word(corners, i)." dynamic"
