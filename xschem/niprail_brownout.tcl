# Brown-out comparators schematic
package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
source [file join $here sheet.tcl]
set output [expr {$argc ? [lindex $argv 0] : [file join $here niprail_brownout.sch]}]
sheet::clear

set column 200
set row 160

# Place a MOS on the grid, its body on its rail
proc fet {y0 type name width length drain gate source col line {fingers 1}} {
    global column row
    sheet::fet $type $name [expr {200 + $col * $column}] [expr {$y0 + $line * $row}] $width $length \
        $drain $gate $source [expr {$type eq "p" ? "VCC" : "VSS"}] $fingers
}

sheet::text 0 -1620 {niprail brown-out comparators} 0.5
set number 0
foreach {kind net} {
    iopin VCC iopin VSS ipin VREF ipin TAPA ipin TAPB ipin NB ipin EN_H iopin TAILA iopin TAILB
    opin BO_A opin BO_B
} {
    incr number
    sheet::port $kind -200 [expr {-1400 + 40 * $number}] $net $number
}

sheet::notes 140 -1550 {
    {Two alike comparators: A on TAPA flags VOUT below 1.705 V, B on TAPB below 1.62 V. X stands for A or B.}
    {MXIN and MXREF are nfet W = 13 um, L = 4 um in two fingers each, drawn ABBA between the end fingers}
    {MXDUMMY1 and MXDUMMY2 of the same diffusion. The pair tail TAILX is two bias units in series in the unit}
    {row (near 0.47 uA), so the pair runs in weak inversion. The kit's 8.2 mV um of VT mismatch gives it}
    {1.6 mV sigma, and the inputs are gates only. MXSINK (W = 3 um, L = 4 um on NB, near 0.2 uA) loads the}
    {gain stage, so a comparator draws near 0.67 uA while its tap is high and 0.47 uA while it is low.}
    {The mirror is pfet W = 4 um, L = 8 um units (3 diode, 3 output), which keeps the load's mismatch near}
    {1.5 mV at the input. MXHSW adds MXHYS as a fourth output unit while X_GOOD is low, so the falling}
    {threshold sits at VREF (mirror 1:1) and the rising one near n UT ln(4/3) above it at the tap.}
    {MXGAIN is small (W = 1 um, L = 1 um) to keep X_OUT light. Built from mirror units, it let the pair}
    {slew X_OUT so slowly that a 0.24 mV/us ramp tripped 2 mV low at VOUT. MXCLAMP, a follower from VCC}
    {with its gate on X_MIR, holds X_OUT a threshold or more below X_MIR while the tap is high, so X_OUT}
    {swings only about 1 to 2 V to trip MXGAIN. It is off near the trip point, where both pair drains sit}
    {near X_MIR, so it moves neither threshold.}
}

sheet::notes 3300 -1550 {
    {Deglitch: MXDN discharges CX (10 x 10 um MIM, near 0.2 pF) through MXSTARVE at 1 uA, so X_HOLD takes}
    {about 0.5 us to reach the trip of MXFP and MXFN, and MXDP charges it again in a few ns. A tap dip}
    {much shorter than that raises no flag (the tap switch pulls TAPA down for tens of nanoseconds), and}
    {a flag clears with no added delay. MXFP and MXFN have L = 1 um because X_HOLD ramps slowly.}
    {While EN_H is low, NB is shunted to VSS and the NAND holds BO_X high. OFF and READY then keep MXOFF}
    {pulling X_OUT to VCC and MXGOFF and MXHOFF pulling X_GOOD and X_HOLD to VSS, so the comparator waits}
    {in its low state. At enable MOFFSTARVE discharges COFF (14 x 14 um MIM) at 1 uA, which holds that state}
    {for about 1 us. Released at once, the pair pulled X_OUT down before the slow mirror turned on, and a tap}
    {89 mV below VREF (ff, 125 C) cleared BO_B for 0.3 us.}
}

# Shared enable inverter with a slow falling edge
foreach {type name width length drain gate source col line} {
    p MOFFP 2 0.5 OFF EN_H VCC 19 0
    n MOFFN 1 0.5 OFF EN_H OFF_STARVE 19 1
    n MOFFSTARVE 13 4 OFF_STARVE NB VSS 19 2
    p MREADYP 2 1 READY OFF VCC 21 0
    n MREADYN 1 1 READY OFF VSS 21 1
} {
    fet -1250 $type $name $width $length $drain $gate $source $col $line
}
set x [expr {200 + 20 * $column}]
set y [expr {-1250 + $row}]
sheet::capacitor COFF $x $y 14 14
sheet::stub $x [expr {$y - 30}] 0 -20 OFF
sheet::stub $x [expr {$y + 30}] 0 20 VSS

# Draw the two comparators alike, with X standing for A or B
foreach channel {A B} y0 {-900 -200} {
    sheet::text 0 [expr {$y0 - 120}] "comparator $channel on TAP$channel" 0.4
    foreach device [split [string map [list X $channel] {
        p MXD1 4 8 X_MIR X_MIR VCC 0 0
        p MXD2 4 8 X_MIR X_MIR VCC 1 0
        p MXD3 4 8 X_MIR X_MIR VCC 2 0
        p MXM1 4 8 X_OUT X_MIR VCC 3 0
        p MXM2 4 8 X_OUT X_MIR VCC 4 0
        p MXM3 4 8 X_OUT X_MIR VCC 5 0
        p MXHYS 4 8 X_HYS X_MIR VCC 6 0
        p MXHSW 1 0.5 X_OUT X_GOOD X_HYS 6 1
        p MXOFF 1 0.5 X_OUT READY VCC 7 0
        n MXREF 13 4 X_MIR VREF TAILX 1 2 2
        n MXIN 13 4 X_OUT TAPX TAILX 4 2 2
        n MXDUMMY1 6.5 4 X_MIR VSS X_MIR 2 3
        n MXDUMMY2 6.5 4 X_MIR VSS X_MIR 3 3
        p MXGAIN 1 1 X_GOOD X_OUT VCC 8 0
        n MXCLAMP 1 1 VCC X_MIR X_OUT 7 3
        n MXSINK 3 4 X_GOOD NB VSS 8 2
        n MXGOFF 1 0.5 X_GOOD OFF VSS 9 2
        p MXLP 2 0.5 X_LOW X_GOOD VCC 10 0
        n MXLN 1 0.5 X_LOW X_GOOD VSS 10 2
        p MXDP 2 0.5 X_HOLD X_LOW VCC 11 0
        n MXDN 1 0.5 X_HOLD X_LOW X_STARVE 11 2
        n MXSTARVE 13 4 X_STARVE NB VSS 11 3
        n MXHOFF 1 0.5 X_HOLD OFF VSS 12 2
        p MXFP 2 1 X_LATE X_HOLD VCC 14 0
        n MXFN 1 1 X_LATE X_HOLD VSS 14 2
        p MXSP 2 0.5 X_SURE X_LATE VCC 15 0
        n MXSN 1 0.5 X_SURE X_LATE VSS 15 2
        p MXNP1 2 0.5 BO_X X_SURE VCC 16 0
        p MXNP2 2 0.5 BO_X EN_H VCC 17 0
        n MXNN1 2 0.5 BO_X X_SURE X_NAND 16 2
        n MXNN2 2 0.5 X_NAND EN_H VSS 16 3
    }] \n] {
        if {[llength $device]} {
            fet $y0 {*}$device
        }
    }

    # Deglitch capacitor, top plate on the hold node
    set x [expr {200 + 13 * $column}]
    set y [expr {$y0 + 2 * $row}]
    sheet::capacitor C$channel $x $y 10 10
    sheet::stub $x [expr {$y - 30}] 0 -20 ${channel}_HOLD
    sheet::stub $x [expr {$y + 30}] 0 20 VSS
}

puts "niprail_brownout: [sheet::write $output {Generated by niprail_brownout.tcl. Edit the script and run it again, not this file.}]"
