# Drawn by wirco calibrate, which sets csv, png, corners (the panels' corner names, space separated) and title
# through gnuplot -e.

set terminal pngcairo size 900, 170 * words(corners) + 60 font ",10"
set output png
set datafile separator comma
set datafile columnheaders

# PANEL TITLES
# Taken before any range is set, because stats drops the values outside the current ranges.
panels = words(corners)
array titles[panels]
do for [panel = 1 : panels] {
    corner = word(corners, panel)
    stats csv using (strcol(1) eq corner ? $2 : NaN) name "c" nooutput
    stats csv using (strcol(1) eq corner ? $3 : NaN) name "r" nooutput
    stats csv using (strcol(1) eq corner ? $4 : NaN) name "period" nooutput
    titles[panel] = sprintf("%s at C %.3f, R %.3f: %.1f ps", corner, c_max, r_max, period_max)
}

# SHARED AXES
stats csv using 5 name "low" nooutput
stats csv using 6 name "high" nooutput
stats csv using 7 name "count" nooutput
set xrange [low_min : high_max]
set yrange [0 : count_max * 1.15]
set ytics ceil(count_max / 4.0)

set multiplot layout panels, 1 title title
set style fill solid 0.6 border -1
set ylabel "samples"
set grid ytics
set bmargin 3
set arrow 1 from 0, graph 0 to 0, graph 1 nohead dashtype 2 front
unset key

# ONE PANEL PER CORNER
do for [panel = 1 : panels] {
    corner = word(corners, panel)
    set title titles[panel]
    if (panel == panels) {
        set bmargin 4
        set xlabel "error (D_{corner} - D_{sample}) / D_{sample} (%)"
    }
    plot csv using (($5 + $6) / 2) : (strcol(1) eq corner ? $7 : NaN) : ($6 - $5) with boxes
}
unset multiplot
