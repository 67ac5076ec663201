# Datasheet curves, drawn by gnuplot from the records that make
# characterise and make calibrate write:
#   tclsh doc/plots/plots.tcl RECORDS_FOLDER SPECTRUM_FILE PLOTS_FOLDER
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lassign $argv records spectrum_file plots
if {$plots eq ""} {
    puts stderr "usage: plots.tcl RECORDS_FOLDER SPECTRUM_FILE PLOTS_FOLDER"
    exit 1
}

proc need {path} {
    if {![file readable $path]} {
        puts stderr "plots: no record $path"
        exit 1
    }
    return $path
}

proc gnuplot {script} {
    if {[catch {exec gnuplot << $script 2>@1} output]} {
        puts stderr "plots: gnuplot failed: $output"
        exit 1
    }
}

set terminal "set terminal pngcairo size 640,420 font 'sans,10'"
set sweep [need [file join $records sweep_tt.txt]]
set law [need [file join $root meas detector_law.txt]]
set model [need [file join $records model_tt.txt]]
set spectrum [need $spectrum_file]

# power sweep at typical
gnuplot [subst {
$terminal
set output '[file join $plots sweep_tt.png]'
set title 'Power sweep at tt, extracted core'
set xlabel 'available input power (dBm)'
set ylabel 'output power (dBm), gain (dB)'
set y2label 'PAE (%)'
set yrange \[-10:35\]
set ytics nomirror
set y2tics
set grid
set key left top
plot '$sweep' using 1:2 with linespoints title 'output power', \
     '' using 1:3 with linespoints title 'gain', \
     '' using 1:4 axes x1y2 with linespoints title 'PAE'
}]

# detector law, reading against output power
gnuplot [subst {
$terminal
set output '[file join $plots detector_law.png]'
set title 'Detector law at tt, extracted core'
set xlabel 'output power (dBm)'
set ylabel 'det less ref over its value at 10 dBm'
set logscale y
set grid
set key left top
plot '< grep -v -e "^#" -e "^scale" $law' using 2:1 with linespoints title 'calibration points'
}]

# model against transistors
gnuplot [subst {
$terminal
set output '[file join $plots model_tt.png]'
set title 'Envelope model against the transistors at tt'
set xlabel 'available input power (dBm)'
set ylabel 'output power (dBm)'
set y2label 'output phase change (deg)'
set ytics nomirror
set y2tics
set grid
set key left top
plot '$model' using 1:2 with points pointtype 7 title 'transistors, output power', \
     '' using 1:3 with lines title 'model, output power', \
     '' using 1:4 axes x1y2 with points pointtype 6 title 'transistors, phase', \
     '' using 1:5 axes x1y2 with lines title 'model, phase'
}]

# output spectrum for the ACPR figure
gnuplot [subst {
$terminal
set output '[file join $plots acpr_tt.png]'
set title 'pi/4-DQPSK at 6 dB back-off through the model at tt'
set xlabel 'offset from the carrier (MHz)'
set ylabel 'power spectral density against its peak (dB)'
set grid
set key right top
stats '$spectrum' using 2 name 'output' nooutput
stats '$spectrum' using 3 name 'input' nooutput
plot '$spectrum' using (\$1 / 1e6):(\$2 - output_max) with lines title 'model output', \
     '' using (\$1 / 1e6):(\$3 - input_max) with lines title 'undistorted input'
}]
