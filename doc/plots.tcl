#!/usr/bin/env tclsh
# Datasheet plots
#
# Writes doc/current_temperature.png, doc/current_supply.png,
# doc/ptat_temperature.png, doc/wakeup.png, doc/standby.png,
# doc/trim_codes.png and doc/noise.png from ngspice runs of the schematic
# netlists at the typical corner. Run it with make plots.

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build plots]
file mkdir $work
set models $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
set env(PDK) ihp-sg13g2

# Point ngspice at the kit's start-up file, on one thread
set init [open [file join $work .spiceinit] w]
puts $init "set num_threads=1\nset ng_nomodcheck"
foreach library {psp103 psp103_nqs r3_cmc mosvar} {
    puts $init "osdi $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/$library.osdi"
}
close $init
set env(SPICE_USERINIT_DIR) $work

set header ".lib $models/cornerMOSlv.lib mos_tt
.lib $models/cornerRES.lib res_typ
.lib $models/cornerCAP.lib cap_typ
.include $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
"
foreach cell {krevo_inputs krevo_core krevo_rtrim krevo_startup krevo_casgen krevo_bank krevo_ptat} {
    append header ".include $root/build/xschem/$cell.spice\n"
}
append header ".include $root/netlist/krevo_bias.spice
.include $root/bench/krevo_tb.spice
.option method=gear reltol=1e-4
"

# Run one deck and check its data file
proc simulate {name body data} {
    global work header
    set deck [file join $work $name.sp]
    set channel [open $deck w]
    puts $channel "Krevo datasheet plot $name\n$header$body"
    close $channel
    puts "plots: running $name"
    exec ngspice -b $deck > [file join $work $name.log] 2>@1
    if {![file exists [file join $work $data]] || [file size [file join $work $data]] == 0} {
        error "ngspice wrote no data for $name"
    }
}

# Plot with gnuplot
proc plot {name script} {
    global root work
    set channel [open [file join $work $name.gp] w]
    puts $channel "set terminal pngcairo size 640,420 font 'sans,10'
set output '[file join $root doc $name.png]'
set grid
set termoption noenhanced
$script"
    close $channel
    exec gnuplot [file join $work $name.gp]
    puts "plots: wrote doc/$name.png"
}

set drive "Vddd vddd 0 1.2
Vpdn pdn_in 0 1.2
Vt4 t4 0 1.2
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vten ten_in 0 0
"

# Output current against temperature, code 16, 1.2 V
simulate current_temperature "Vsup vsup 0 1.2
$drive
Vsb sb_in 0 0
Xtb vsup vddd pdn_in sb_in t4 t3 t2 t1 t0 ten_in krevo_tb
.control
save i(v.xtb.xfix.visink0) i(v.xtb.xfix.visource0)
dc temp -40 85 5
wrdata $work/current_temperature.dat (-i(v.xtb.xfix.visink0)*1e6) (i(v.xtb.xfix.visource0)*1e6)
.endc
.end" current_temperature.dat
plot current_temperature "set xlabel 'temperature (C)'
set ylabel 'output current (uA)'
set title 'Untrimmed outputs at code 16, 1.2 V, typical'
plot '$work/current_temperature.dat' using 1:2 with lines lw 2 title 'isink0', '' using 3:4 with lines lw 2 title 'isource0'"

# iptat against temperature at 1.2 V, beside the ideal PTAT line
# Each sweep starts from the solved 27 C point, since the PTAT loop's
# operating point at -40 C does not always converge from nothing.
simulate ptat_temperature "Vsup vsup 0 1.2
$drive
Vsb sb_in 0 0
Xtb vsup vddd pdn_in sb_in t4 t3 t2 t1 t0 ten_in krevo_tb
.control
save i(v.xtb.xfix.viptat)
dc temp 27 -40 -1
wrdata $work/ptat_cold.dat (-i(v.xtb.xfix.viptat)*1e6)
dc temp 27 85 1
wrdata $work/ptat_temperature.dat (-i(v.xtb.xfix.viptat)*1e6)
.endc
.end" ptat_temperature.dat
plot ptat_temperature "set xlabel 'temperature (C)'
set ylabel 'iptat (uA)'
set title 'PTAT output at 1.2 V, typical, untrimmed'
set key left top
set xrange \[-40:85\]
plot '$work/ptat_cold.dat' using 1:2 with lines lw 2 lc 1 title 'iptat', '$work/ptat_temperature.dat' using 1:2 with lines lw 2 lc 1 notitle, 10*(x+273.15)/300.15 with lines dt 2 lc 2 title '10 uA (T / 300.15 K)'"

# Output current against supply, vdd and vddd together, code 16
set supplyBody "Vsup vsup 0 1.2
Vtie vsup vddd 0
[string map {{Vddd vddd 0 1.2} {}} $drive]
Vsb sb_in 0 0
Xtb vsup vddd pdn_in sb_in t4 t3 t2 t1 t0 ten_in krevo_tb
.control
save i(v.xtb.xfix.visink0)
"
foreach temperature {-40 27 85} {
    append supplyBody "set temp = $temperature
dc vsup 1.08 1.32 0.01
wrdata $work/current_supply_$temperature.dat (-i(v.xtb.xfix.visink0)*1e6)
"
}
append supplyBody ".endc\n.end"
simulate current_supply $supplyBody current_supply_27.dat
plot current_supply "set xlabel 'vdd = vddd (V)'
set ylabel 'isink0 (uA)'
set title 'Supply dependence at code 16, typical'
plot '$work/current_supply_-40.dat' using 1:2 with lines lw 2 title '-40 C', '$work/current_supply_27.dat' using 1:2 with lines lw 2 title '27 C', '$work/current_supply_85.dat' using 1:2 with lines lw 2 title '85 C'"

# The controller in Icarus through d_cosim, built as for the wakeup bench,
# with every input but the reset, the request and standby_mode held low
proc controller {smode} {
    global root
    return "Vlow low 0 0
Vrate rate 0 1
Aclock rate d_clk reference
.model reference d_osc(cntl_array=\[0 1\] freq_array=\[32e6 32e6\] duty_cycle=0.5 init_phase=0)
Aread \[rst_n wake low low low low low low low $smode\] \[d_rst_n d_wake d_load d_v4 d_v3 d_v2 d_v1 d_v0 d_mode d_smode\] read_bridge
Actrl \[d_clk d_rst_n d_wake d_load d_v4 d_v3 d_v2 d_v1 d_v0 d_mode d_smode\] \[d_pd_n d_ready d_t4 d_t3 d_t2 d_t1 d_t0 d_ten d_sb\] controller
Adrive \[d_pd_n d_ready d_t4 d_t3 d_t2 d_t1 d_t0 d_ten d_sb\] \[pdn_in ready t4 t3 t2 t1 t0 ten_in sb_in\] drive_bridge
.model read_bridge adc_bridge(in_low=0.6 in_high=0.6)
.model controller d_cosim simulation=\"ivlng\" sim_args=\[\"$root/build/ctrl/krevo_ctrl.vvp\"\]
.model drive_bridge dac_bridge(out_low=0 out_high=1.2 out_undef=0 t_rise=0.2n t_fall=0.2n)
"
}

# Wake-up sequence with the controller, after a settled power-down
# The wake request rises at 1 us.
simulate wakeup "Vsup vsup 0 1.2
Vddd vddd 0 1.2
Vrst rst_n 0 pwl(0 0 100n 0 100.2n 1.2)
Vwake wake 0 pwl(0 0 1u 0 1.0002u 1.2)
[controller low]
Xtb vsup vddd pdn_in sb_in t4 t3 t2 t1 t0 ten_in krevo_tb
.control
save i(v.xtb.xfix.visink0) i(v.xtb.xfix.visource0) v(wake) v(xtb.pd_n) v(ready)
tran 1n 3.5u 0 10n
wrdata $work/wakeup.dat ((time-1u)*1e9) (-i(v.xtb.xfix.visink0)*1e6) (i(v.xtb.xfix.visource0)*1e6) v(wake) v(xtb.pd_n) v(ready)
.endc
.end" wakeup.dat
plot wakeup "set terminal pngcairo size 640,520 font 'sans,10'
set output '[file join $root doc wakeup.png]'
set termoption noenhanced
set multiplot layout 2,1 title 'Wake-up at code 16, 1.2 V, 27 C, typical, schematic'
set lmargin 10
set xrange \[-100:2200\]
set yrange \[-0.2:4.4\]
set ytics ('wake_req' 0.6, 'pd_n' 2.1, 'ready' 3.6)
set format x ''
plot '$work/wakeup.dat' using 2:8 with lines lw 2 title '', '' using 2:(\$10+1.5) with lines lw 2 title '', '' using 2:(\$12+3) with lines lw 2 title ''
set xlabel 'time after the wake request (ns)'
set format x '%g'
set ylabel 'output current (uA)'
set autoscale y
set ytics auto
plot '$work/wakeup.dat' using 2:4 with lines lw 2 title 'isink0', '' using 2:6 with lines lw 2 title 'isource0'
unset multiplot"

# Standby sequence with the controller
# standby_mode is set at 0.2 us, so the core starts while pd_n is low; the
# wake request rises at 2 us and falls at 4 us, which puts the macro back
# in standby, and a second request at 5 us wakes it from standby again.
simulate standby "Vsup vsup 0 1.2
Vddd vddd 0 1.2
Vrst rst_n 0 pwl(0 0 100n 0 100.2n 1.2)
Vsmode smode 0 pwl(0 0 0.2u 0 0.2002u 1.2)
Vwake wake 0 pwl(0 0 2u 0 2.0002u 1.2 4u 1.2 4.0002u 0 5u 0 5.0002u 1.2)
[controller smode]
Xtb vsup vddd pdn_in sb_in t4 t3 t2 t1 t0 ten_in krevo_tb
.control
save i(v.xtb.xfix.visink0) i(v.xtb.xfix.vidd) v(smode) v(wake) v(xtb.pd_n) v(xtb.standby) v(ready)
tran 1n 6.5u 0 10n
wrdata $work/standby.dat (time*1e6) v(smode) v(wake) v(xtb.pd_n) v(xtb.standby) v(ready) (-i(v.xtb.xfix.visink0)*1e6) (i(v.xtb.xfix.vidd)*1e6)
.endc
.end" standby.dat
plot standby "set terminal pngcairo size 640,640 font 'sans,10'
set output '[file join $root doc standby.png]'
set termoption noenhanced
set multiplot layout 3,1 title 'Standby sequence at code 16, 1.2 V, 27 C, typical, schematic'
set lmargin 15
set xrange \[0:6.5\]
set yrange \[-0.2:7.4\]
set ytics ('standby_mode' 0.6, 'wake_req' 2.1, 'pd_n' 3.6, 'standby' 5.1, 'ready' 6.6)
set format x ''
plot '$work/standby.dat' using 2:4 with lines lw 2 title '', '' using 2:(\$6+1.5) with lines lw 2 title '', '' using 2:(\$8+3) with lines lw 2 title '', '' using 2:(\$10+4.5) with lines lw 2 title '', '' using 2:(\$12+6) with lines lw 2 title ''
set autoscale y
set ytics auto
set ylabel 'isink0 (uA)'
plot '$work/standby.dat' using 2:14 with lines lw 2 title 'isink0'
set xlabel 'time (us)'
set format x '%g'
set ylabel 'supply current (uA)'
plot '$work/standby.dat' using 2:16 with lines lw 2 title 'vdd'
unset multiplot"

# itest against trim code
set trimBody "Vsup vsup 0 1.2
Vddd vddd 0 1.2
Vpdn pdn_in 0 pwl(0 0 0.2u 0 0.2002u 1.2)
.param code=0
Vt4 t4 0 {floor(code/16)*1.2}
Vt3 t3 0 {(floor(code/8)-2*floor(code/16))*1.2}
Vt2 t2 0 {(floor(code/4)-2*floor(code/8))*1.2}
Vt1 t1 0 {(floor(code/2)-2*floor(code/4))*1.2}
Vt0 t0 0 {(code-2*floor(code/2))*1.2}
Vten ten_in 0 1.2
Vsb sb_in 0 0
Xtb vsup vddd pdn_in sb_in t4 t3 t2 t1 t0 ten_in krevo_tb
.control
set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 )
echo > $work/trim_codes.dat
foreach code \$codes
  alterparam code=\$code
  reset
  tran 2n 3u
  meas tran itest avg i(v.xtb.xfix.vitest) from=2.5u to=3u
  echo \$code \"\$&itest\" >> $work/trim_codes.dat
end
.endc
.end"
simulate trim_codes $trimBody trim_codes.dat
plot trim_codes "set xlabel 'trim code'
set ylabel 'itest (uA)'
set title 'Trim characteristic at 1.2 V, 27 C, typical'
set xrange \[-1:32\]
plot '$work/trim_codes.dat' using 1:(-\$2*1e6) with linespoints lw 2 pt 7 title 'itest', 10 with lines dt 2 title '10 uA'"

# Output noise density at code 16, from the noise bench itself
# The bench writes noise_NAME.dat into the folder that ngspice runs in, one
# file for each output in its list, so every output it lists gets a curve.
set channel [open [file join $root bench noise.spice] r]
set noiseDeck [read $channel]
close $channel

# Drop its title and includes, and ask it for the spectra
set noiseBody [join [lrange [split $noiseDeck \n] 1 end] \n]
regsub -all -line {^\.include \$ROOT/.*$} $noiseBody {} noiseBody
if {[regsub -line {^\.param spectra=0$} $noiseBody {.param spectra=1} noiseBody] != 1} {
    error "bench/noise.spice has no .param spectra=0 line to set"
}

# Run it in the work folder, without spectra left from an earlier run
file delete {*}[glob -nocomplain [file join $work noise_*.dat]]
set here [pwd]
cd $work
simulate noise ".param vdd=1.2 vddd=1.2
$noiseBody" noise_isink0.dat
cd $here

# Plot every spectrum that it wrote
set curves {}
foreach data [lsort [glob [file join $work noise_*.dat]]] {
    set output [string range [file rootname [file tail $data]] 6 end]
    lappend curves "'$data' using 1:(\$2*1e12) with lines lw 2 title '$output'"
}
plot noise "set logscale xy
set xlabel 'frequency (Hz)'
set ylabel 'current noise density (pA/rtHz)'
set title 'Output noise at code 16, 1.2 V, 27 C, typical, schematic'
set xrange \[1e3:1e7\]
set format x '%.0s%c'
plot [join $curves {, }]"
