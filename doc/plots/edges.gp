# Element voltage at the select edges
set terminal pngcairo size 900,640 font "sans,10" noenhanced
set output output
corners = "tt slow fast"
edges = "static_on static_off dynamic_on dynamic_off"
array names[4] = ["static mode, turn-on", "static mode, turn-off", "dynamic mode, turn-on", "dynamic mode, turn-off"]

set multiplot layout 2, 2 title heading margins 0.08, 0.97, 0.16, 0.9 spacing 0.08, 0.16
set label 1 caption."\n".made at screen 0.5, 0.05 center font "sans,8"
set grid
set xrange [-200:2500]
set xlabel "time from the select edge (ns)"
set ylabel "element voltage change (mV)"
do for [panel=1:4] {
    set title names[panel]
    plot for [i=1:3] sprintf("%s/edges_%s_%s.dat", work, word(corners, i), word(edges, panel)) \
        using 1:2 with lines linecolor i title word(corners, i)
    unset label 1
}
unset multiplot
