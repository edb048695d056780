* niprail device-voltage bench
.include ../spice/niprail.spice
.include sources.spice

* One regulator with its own reference, bias, load, taps and flags
.subckt stress_case vcc vout en load=0.1m
Vref vref_src 0 1.2
Rref vref_src vref 10k
Iset iref_set 0 PWL(0 0 1u 1u)
xiref vcc iref iref_set bench_iref
Rsela sel_a 0 1k
Rselb sel_b 0 1k
Iload vcc load_set PWL(0 0 10u {load})
xload vout load_set 0 bench_load
Cload vout 0 200p
Ctapa tap_a 0 0.5p
Ctapb tap_b 0 0.5p
Cboa bo_a 0 0.5p
Cbob bo_b 0 0.5p
xdut vcc 0 vout vref iref en sel_a sel_b tap_a tap_b bo_a bo_b niprail
.ends stress_case

* start-up on the 100 us ramp: EN tied at 0.1 mA, EN raised at 150 us at 5 mA
Vramp vcc_ramp 0 PWL(0 0 100u {vdd})
Ren_tied vcc_ramp en_tied 1k
Ven_late en_late_src 0 PWL(0 0 150u 0 150.1u {vdd})
Ren_late en_late_src en_late 1k
xtied vcc_ramp vout_tied en_tied stress_case load=0.1m
xlate vcc_ramp vout_late en_late stress_case load=5m

* supply steps 4.5 to 5.5 V and back with 1 us edges, at 0.1 and 5 mA
Vstep vcc_step 0 PWL(0 0 100u 4.5 300u 4.5 301u 5.5 400u 5.5 401u 4.5)
Ren_step vcc_step en_step 1k
xstep_light vcc_step vout_light en_step stress_case load=0.1m
xstep_full vcc_step vout_full en_step stress_case load=5m

* output short: 1 ohm from VOUT to VSS from 300 to 400 us at 1 mA, 10 ns edges
Ren_short vcc_ramp en_short 1k
xshort vcc_ramp vout_short en_short stress_case load=1m
Vclose close 0 PWL(0 0 300u 0 300.01u 1 400u 1 400.01u 0)
Bshort vout_short 0 I = v(vout_short) * v(close)

* Gear integration: the trapezoidal rule rings on the floating middle nodes
* of the NAND stacks at an enable edge, a 6.4 V peak that a 5 ns step limit
* does not show. The tighter tolerance resolves the enable edge, which the
* default steps over in one 40 ns step.
.options method=gear reltol=1e-4

.control
set num_threads=1

* Save every net of the regulators for the post script, which reads the
* device list from the netlist. Inner device nodes are left out, since they
* would make the file seven times larger.
save all nointernals
tran 0.1u 520u
write stress.raw
.endc
.end
