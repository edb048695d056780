# Extracted curves beside the model's
# Run as: gnuplot -c scripts/curves.gp EXTRACTED_FOLDER MODEL_FOLDER PICTURE_FOLDER
extracted = ARG1
model = ARG2
pictures = ARG3

set terminal pngcairo size 640,400 font "sans,9" linewidth 1.2 enhanced
set grid
set key bottom left box opaque Left reverse samplen 2 width 1
set tics nomirror
set logscale x
set format x "10^{%L}"

# loop gain, both taps loaded and selected
set output pictures."/loop_gain_extracted.png"
set multiplot layout 2,1 title "Loop gain at tt (5.0 V, 27 C): extracted layout and model"
set xrange [10:1e8]
set ylabel "Gain (dB)"
plot extracted."/loop_0p1ma.dat" using 1:2 with lines title "0.1 mA, extracted", \
     extracted."/loop_5ma.dat" using 1:2 with lines title "5 mA, extracted", \
     model."/loop_0p1ma.dat" using 1:2 with lines dashtype 2 title "0.1 mA, model", \
     model."/loop_5ma.dat" using 1:2 with lines dashtype 2 title "5 mA, model"
set xlabel "Frequency (Hz)"
set ylabel "Phase (deg)"
unset key
plot extracted."/loop_0p1ma.dat" using 1:3 with lines, \
     extracted."/loop_5ma.dat" using 1:3 with lines, \
     model."/loop_0p1ma.dat" using 1:3 with lines dashtype 2, \
     model."/loop_5ma.dat" using 1:3 with lines dashtype 2
unset multiplot

# supply rejection at 5 mA
set output pictures."/supply_rejection_extracted.png"
set key top right
set title "Supply rejection at 5 mA, tt (5.0 V, 27 C)"
set xrange [100:1e7]
set xlabel "Frequency (Hz)"
set ylabel "Rejection (dB)"
plot extracted."/supply_rejection.dat" using 1:2 with lines title "extracted", \
     model."/supply_rejection.dat" using 1:2 with lines dashtype 2 title "model"

# brown-out flags against VOUT on the slow ramps
set output pictures."/brownout_flags_extracted.png"
unset logscale x
set format x "%.2f"
set key top right
set title "Brown-out flags against VOUT, tt (5.0 V, 27 C), extracted layout"
set xrange [1.55:1.78]
set xlabel "VOUT (V)"
set ylabel "Flag (V)"
set yrange [-0.5:5.5]
plot extracted."/brownout.dat" using 1:2 with lines title "BO_A", \
     extracted."/brownout.dat" using 1:3 with lines dashtype 2 title "BO_B"

# short current and VOUT against time
set output pictures."/short_current_extracted.png"
set format x "%g"
set title "1 ohm short at 300 us, removed at 400 us, 1 mA load, tt (5.0 V, 27 C), extracted layout"
set xrange [290:420]
set xlabel "Time (us)"
set ylabel "Short current (mA)"
set yrange [0:25]
set y2label "VOUT (V)"
set y2range [0:2]
set y2tics
plot extracted."/short.dat" using 1:2 with lines title "short current", \
     extracted."/short.dat" using 1:3 axes x1y2 with lines dashtype 2 title "VOUT"
