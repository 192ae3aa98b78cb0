ashmap supply stress of the thin-oxide devices

* ==============================================================================
* supply.sp  Thin-oxide stress with VDD alone, VDDIO alone and both
* ==============================================================================

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* en_core and en_io switch each supply's ramp on or off. The control block
* steps them and the range, and writes the last node voltages of every run.
.param range   = 0
.param en_core = 1
.param en_io   = 1
.param iu      = {range > 0.5 ? 64.516e-6 : 16.129e-6}
.param tramp   = 1u

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd    vdd    0 pwl(0 0 {tramp} {vdd*en_core})
vddio  vddio  0 pwl(0 0 {tramp} {vddio*en_io})

* ------------------------------------------------------------------------------
* Inputs from the logic
* ------------------------------------------------------------------------------
* Every VDD-level input follows VDD through a driver's resistance, so that it
* is low whenever VDD is off. The logic's idle state is applied: code 12 with
* the half LSB, S held, strobe low, LO held with a zero bit in every cell.
etrim3  trim3_s 0 vdd 0 1
etrim2  trim2_s 0 vdd 0 1
ehalf   half_s  0 vdd 0 1
erange  range_s 0 vdd 0 {range}
ehold   hold_s  0 vdd 0 1
eon     on_s    0 vdd 0 1
rtrim3  trim3_s trim3 1k
rtrim2  trim2_s trim2 1k
rhalf   half_s  trim_half 1k
rrange  range_s range 1k
rhold   hold_s  s_hold 1k
ron     on_s    on 1k
rclk    cmp_clk 0 1k

* ------------------------------------------------------------------------------
* Bench reference and outputs
* ------------------------------------------------------------------------------
* The bench's reference current is drawn from VDD and loses its compliance as
* S reaches that rail, so that it is off with VDD and cannot lift S by itself.
bref    0 s i = {8*iu} * (1 - exp(-max(v(vdd) - v(s), 0)/0.1))
cpad    s 0 2p
rbal_p  outp vddio 0.1
rbal_n  outn vddio 0.1

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xref    vdd 0 iref ref_amp ref_amp ashmap_ref
xtrim   vdd 0 iref it 0 trim3 trim2 0 0 trim_half ashmap_trimdac
xbias   vdd vddio 0 im vb vcasa range ashmap_casbias
xcmp    vdd 0 s s_hold cmp_clk cmp_out ashmap_cmp
xcore   vdd 0 outp outn vb it im range s
+ 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on
+ 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on
+ vcasa ashmap_core
xbin_a  0 outp outn vb vcasa 0 0 0 0 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on ashmap_binary
xbin_b  0 outp outn vb vcasa 0 0 0 0 0 0 on on 0 0 on on 0 0 on on 0 0 on on 0 0 on on ashmap_binary
xff     0 cmp_out 0 0 vdd vdd ff_q sky130_fd_sc_hd__dfxtp_1

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* Each state is read 9 us after the ramps, from a transient that starts with
* both supplies at zero. Only the last 100 ns are kept, and supply.py reads
* them with the flattened netlist. The step is held to 10 ns because at 200 ns
* a weakly driven node of the reference read 3 mV above VDD.
.control
set num_threads=1
set filetype=ascii
foreach sel 0 1
  alterparam range = $sel

  alterparam en_core = 1
  alterparam en_io = 1
  reset
  tran 10n 10u 9.9u 10n
  write supply_both_r{$sel}.raw
  destroy all

  alterparam en_core = 1
  alterparam en_io = 0
  reset
  tran 10n 10u 9.9u 10n
  write supply_vdd_r{$sel}.raw
  destroy all

  alterparam en_core = 0
  alterparam en_io = 1
  reset
  tran 10n 10u 9.9u 10n
  write supply_vddio_r{$sel}.raw
  destroy all
end
echo "supply_runs = 6"
rusage all
.endc

.end
