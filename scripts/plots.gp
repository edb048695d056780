# Datasheet plots
# Run as: gnuplot -c scripts/plots.gp DATA_FOLDER PICTURE_FOLDER
data = ARG1
pictures = ARG2
load data."/labels.gp"

set terminal pngcairo size 640,400 font "sans,9" linewidth 1.2 enhanced
set grid
set key top right box opaque Left reverse samplen 2 width 1
set tics nomirror
source = "model, tt fit"

# output against load
set output pictures."/output_load.png"
set title "Output against load (".source.", 27 C)"
set xlabel "Load (mA)"
set ylabel "VOUT (V)"
set format y "%.4f"
set xrange [0:5]
plot data."/output_load.dat" using 1:2 with lines title "VCC 4.5 V", \
     "" using 1:3 with lines title "VCC 5.0 V", \
     "" using 1:4 with lines title "VCC 5.5 V"

# loop gain and phase
set output pictures."/loop_gain.png"
set multiplot layout 2,1 title "Loop gain, broken at the feedback input (".source.", 5.0 V, 27 C)"
set logscale x
set xrange [10:1e8]
set format x "10^{%L}"
set format y "%g"
unset title
unset xlabel
set ylabel "Gain (dB)"
plot data."/loop_0p1ma.dat" using 1:2 with lines title loop_0p1ma_label, \
     data."/loop_5ma.dat" using 1:2 with lines title loop_5ma_label
set xlabel "Frequency (Hz)"
set ylabel "Phase (deg)"
plot data."/loop_0p1ma.dat" using 1:3 with lines title "0.1 mA", \
     data."/loop_5ma.dat" using 1:3 with lines title "5 mA"
unset multiplot

# supply rejection
set output pictures."/supply_rejection.png"
set title "Supply rejection at 5 mA (".source.", 5.0 V, 27 C)"
set ylabel "20 log |VCC / VOUT| (dB)"
unset key
plot data."/supply_rejection.dat" using 1:2 with lines notitle
set key

# start-up
set output pictures."/startup.png"
unset logscale x
set format x "%g"
set xrange [0:300]
set title "Start-up on a 100 us VCC ramp, EN tied to VCC, 0.1 mA (".source.", 27 C)"
set xlabel "Time (us)"
set ylabel "Voltage (V)"
set key bottom right
plot data."/startup.dat" using 1:2 with lines title "VCC", \
     "" using 1:3 with lines title "VOUT"

# load step
set output pictures."/load_step.png"
set xrange [0:250]
set title "Load step 0.1 to 5 mA and back, 10 us edges (".source.", 5.0 V, 27 C)"
set ylabel "VOUT (V)"
set format y "%.3f"
set y2label "Load (mA)"
set y2tics
set y2range [0:20]
set offsets 0, 0, graph 0.1, graph 0.1
set key top left
plot data."/load_step.dat" using 1:2 with lines title "VOUT", \
     "" using 1:3 axes x1y2 with lines title "load"
unset y2tics
unset y2label
set key top right

# output against temperature
set output pictures."/output_temperature.png"
set xrange [-55:125]
set title "Output against temperature at VCC 5.0 V (".source.", parameters held, kT/q only)"
set xlabel "Temperature (C)"
set ylabel "VOUT (V)"
set format y "%.4f"
set key center right
plot data."/output_temperature.dat" using 1:2 with linespoints title "0.1 mA", \
     "" using 1:3 with linespoints title "5 mA"
