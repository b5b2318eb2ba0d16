# Latch in dynamic off at 70 C
set terminal pngcairo size 800,500 font "sans,10" noenhanced
set output output
set title heading
set label 1 caption."\n".made at screen 0.5, 0.05 center font "sans,8"
set label 2 "blocked burst" at 197, 2.6 right
set arrow 1 from 197, 2.5 to 200.5, 2.1 linecolor rgb "gray40"
set bmargin 7
set xlabel "time from the deselect edge (us)"
set ylabel "voltage above CS (V)"
set xrange [-2:205]
set yrange [-0.2:5]
set grid
set key at graph 0.8, graph 0.97 maxrows 3
corners = "tt slow fast"

plot for [i=1:3] sprintf("%s/hold_%s.dat", work, word(corners, i)) using 1:3 with lines \
         linecolor i title "GB, ".word(corners, i), \
     for [i=1:3] sprintf("%s/hold_%s.dat", work, word(corners, i)) using 1:2 with lines \
         linecolor i dashtype 2 title "G, ".word(corners, i), \
     1 with lines dashtype 3 linecolor rgb "black" title "1 V"
