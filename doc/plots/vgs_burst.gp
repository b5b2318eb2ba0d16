# Switch gate-source voltage during a passing burst
set terminal pngcairo size 900,440 font "sans,10" noenhanced
set output output
corners = "tt slow fast"
modes = "static dynamic"

set multiplot layout 1, 2 title heading margins 0.07, 0.98, 0.24, 0.85 spacing 0.08
set label 1 caption."\n".made at screen 0.5, 0.07 center font "sans,8"
set grid
set xrange [-0.1:2.6]
set yrange [0:6.6]
set xlabel "time from the select edge (us)"
set ylabel "voltage (V)"
set key top left horizontal maxcols 3 samplen 2
do for [panel=1:2] {
    set title word(modes, panel)." mode"
    plot for [i=1:3] sprintf("%s/vgs_%s_%s.dat", work, word(corners, i), word(modes, panel)) \
             using 1:2 with lines linecolor i title "G - CS, ".word(corners, i), \
         sprintf("%s/vgs_tt_%s.dat", work, word(modes, panel)) using 1:3 with lines \
             linecolor rgb "gray70" title "BUS, tt", \
         limit with lines dashtype 3 linecolor rgb "red" title "limit"
    unset label 1
}
unset multiplot
