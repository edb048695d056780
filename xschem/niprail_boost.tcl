# Supply-slope feed-forward and load-adaptive tail schematic
package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
source [file join $here sheet.tcl]
set output [expr {$argc ? [lindex $argv 0] : [file join $here niprail_boost.sch]}]
sheet::clear

set column 200
set row 160

# Place a MOS on the grid, its body on its rail
proc fet {type name width length drain gate source col line} {
    global column row
    sheet::fet $type $name [expr {200 + $col * $column}] [expr {-900 + $line * $row}] $width $length \
        $drain $gate $source [expr {$type eq "p" ? "VCC" : "VSS"}]
}

sheet::text 0 -1320 {niprail supply-slope feed-forward and load-adaptive tail} 0.5
set number 0
foreach {kind net} {iopin VCC iopin VSS iopin GATE iopin TAIL ipin NB} {
    incr number
    sheet::port $kind -200 [expr {-1100 + 40 * $number}] $net $number
}

sheet::notes 140 -1250 {
    {CSLOPE (one 30 x 30 um MIM unit, 1/23 of the Miller capacitor) turns dVCC/dt into a current at SLOPE.}
    {MFOLLOW and MSENSE hold SLOPE near one VGS and split that current: MSENSE takes a rising edge, MFOLLOW a falling one.}
    {Each path is mirrored 1:1, then 1:23 into GATE, so the amplifier output follows VCC with the Miller current}
    {supplied from outside the pair. Both capacitors are MIM units and track, so the gain is set by the unit counts.}
    {Every mirror uses repeated unit devices, not wider ones: the kit's narrow and wide devices sit in different bins.}
    {Rest current: MREST (W = 1.1 um on NB) gives about 0.08 uA, so each path rests near 0.08 uA and the 1:23}
    {outputs near 1.9 uA, which cancel at GATE. The rest sets the input time constant near 0.3 us at ss and 125 C,}
    {and is as large as the 50 uA no-load budget allows at ff and 125 C.}
    {PMOS devices whose drain swings far from their diode's have L = 4 um, because at L = 2 um a 2 um wide}
    {thick-oxide PMOS carries three times its diode's current at 3.7 V. NMOS units have L = 2 um (8 % at 3.7 V).}
}

# Rest bias and the follower stack
foreach {type name width length drain gate source col line} {
    n MREST 1.1 4 BIAS_P NB VSS 0 0
    p MBIASP 2 4 BIAS_P BIAS_P VCC 1 0
    p MBIASQ 2 4 FOLLOW BIAS_P VCC 2 0
    n MSTACKU 2 2 FOLLOW FOLLOW STACK 3 0
    n MSTACKL 2 2 STACK STACK VSS 3 1
    n MFOLLOW 2 2 FALL FOLLOW SLOPE 4 0
    n MSENSE 2 2 SLOPE SLOPE VSS 4 1
    n MRISEIN 2 2 RISE SLOPE VSS 5 1
    p MFALLD 2 4 FALL FALL VCC 6 0
    p MFALLM 2 4 FALL_N FALL VCC 7 0
    p MRISED 2 2 RISE RISE VCC 5 0
    n MFALLN 2 2 FALL_N FALL_N VSS 7 1
} {
    fet $type $name $width $length $drain $gate $source $col $line
}

# Slope capacitor, top plate on SLOPE
set x [expr {200 + 8 * $column}]
set y -820
sheet::capacitor CSLOPE $x $y 30 30
sheet::stub $x [expr {$y - 30}] 0 -20 SLOPE
sheet::stub $x [expr {$y + 30}] 0 20 VCC

# Rising and falling outputs into GATE, 23 units each
sheet::notes 140 -520 {
    {MRISE1 to MRISE23 source into GATE on a rising edge, MFALL1 to MFALL23 sink from it on a falling one.}
}
for {set index 1} {$index <= 23} {incr index} {
    set col [expr {($index - 1) % 12}]
    set line [expr {3 + 2 * (($index - 1) / 12)}]
    fet p MRISE$index 2 2 GATE RISE VCC $col $line
    fet n MFALL$index 2 2 GATE FALL_N VSS $col [expr {$line + 1}]
}

# Load-adaptive tail
sheet::notes 140 150 {
    {MREPLICA is 1/200 of the pass device at the same L, gate on GATE, so it carries about I_pass/200 (0.13 uA at no load,}
    {25 uA at 5 mA). MTAIL1 to MTAIL4 mirror it 1:4 into the amplifier tail, about I_pass/50 on top of the 16 uA units.}
    {MCASCODE, gate on FALL_N (one VGS), holds the replica's drain near 1.5 V, so its drain-source voltage is close to the pass}
    {device's. Without it the replica runs 2.3 times its share at no load and ff, 125 C (drain-induced barrier lowering}
    {at L = 0.5 um), about 0.9 uA more quiescent current.}
}
foreach {type name width length drain gate source col line} {
    p MREPLICA 5 0.5 CASCODE GATE VCC 0 8
    p MCASCODE 5 0.5 REPLICA FALL_N CASCODE 1 8
    n MREPLICAD 5 1 REPLICA REPLICA VSS 0 9
    n MTAIL1 5 1 TAIL REPLICA VSS 1 9
    n MTAIL2 5 1 TAIL REPLICA VSS 2 9
    n MTAIL3 5 1 TAIL REPLICA VSS 3 9
    n MTAIL4 5 1 TAIL REPLICA VSS 4 9
} {
    fet $type $name $width $length $drain $gate $source $col $line
}

# Current limit
sheet::notes 140 690 {
    {MLIMIT is 1/2000 of the pass device at the same L, gate on GATE, so it carries about I_pass/2000. Below about 12 mA}
    {MLIMITREF1 to MLIMITREF5 (gates on NB) take all of it and EXCESS stays near VSS. Above, the surplus flows into MLIMITD,}
    {and MLIMITOUT sinks ten times that out of RISE, so MRISE1 to MRISE23 pull GATE up by about 0.13 times the pass}
    {current beyond the threshold. A 1 ohm short settles at 13 to 16 mA over the corners (schematic).}
    {MLIMIT has no cascode, so that in a short its drain-source voltage is close to the pass device's.}
}
# Size the replica at 1/2000 of the pass device, so that five NB units set the threshold
fet p MLIMIT 0.5 0.5 EXCESS GATE VCC 0 11
# Give each threshold unit W/L 5 at L = 1 um, 1.2 to 1.8 uA over the corners (2.8 to 6.5 uA at 0.5 um)
for {set index 1} {$index <= 5} {incr index} {
    fet n MLIMITREF$index 5 1 EXCESS NB VSS $index 11
}
# Mirror the surplus 1:10 into RISE, by width at one L
fet n MLIMITD 0.5 1 EXCESS EXCESS VSS 0 12
fet n MLIMITOUT 5 1 RISE EXCESS VSS 1 12

puts "niprail_boost: [sheet::write $output {Generated by niprail_boost.tcl. Edit the script and run it again, not this file.}]"
