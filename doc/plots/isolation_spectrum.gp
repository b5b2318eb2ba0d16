# Off-isolation spectrum of the model
set terminal pngcairo size 800,500 font "sans,10" noenhanced
set output output
set title heading
set label 1 caption."\n".made at screen 0.5, 0.05 center font "sans,8"
if (placeholder) {
    set label 2 "PLACEHOLDER: made-up data, not a result" at graph 0.5, 0.5 center \
        font "sans,18" textcolor rgb "red"
}
set arrow 1 from 3.5, graph 0 to 3.5, graph 1 nohead dashtype 3 linecolor rgb "gray40"
set bmargin 7
set logscale x
set xrange [0.5:20]
set xtics (0.5, 1, 2, 3.5, 5, 10, 20)
set yrange [30:*]
set xlabel "frequency (MHz)"
set ylabel "off-isolation, bus to element (dB)"
set grid
set key top right
corners = "tt slow fast"

plot for [i=1:3] sprintf("%s/spectrum_%s.dat", work, word(corners, i)) using 1:2 with lines \
         linecolor i title word(corners, i), \
     limit with lines dashtype 3 linecolor rgb "red" title "limit at 3.5 MHz"
