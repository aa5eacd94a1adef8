* held_states: each control block in each of its held, idle and reset states, operating points

* Each block is instantiated once per state and input level, and one operating point solves them
* all. Every internal node whose level the state sets is compared with that level (VDDA, VLOGIC or
* VSS of its own instance); a node left without a DC path rests on leakage, somewhere between, and
* counts as off level. Nodes that carry a bias current in a state (a sink chain, a sense device's
* load) sit at analog levels and are left out of that state's list, as the comments say.

* Parameters
* The POR's reset state sits below its falling trip at every corner (2.37 V or more in the por bench,
* schematic), and above the 2.0 V from which the host holds IBIAS.
.param supply={vdd}
.param logic={vlogic}
.param middle={supply/2}
.param supply_low=2.2
.param near_rail=0.2
.csparam supply={supply}
.csparam logic={vlogic}
.csparam supply_low={supply_low}

* Sources: supplies and levels
vvdda vdda 0 {supply}
vvlogic vlogic 0 {logic}
vvlogic_off vlogic_off 0 0
vvdda_low vdda_low 0 {supply_low}
vmiddle middle 0 {middle}
vabove above 0 {middle+0.01}
vbelow below 0 {middle-0.01}
vrail_low rail_low 0 {near_rail}
vrail_high rail_high 0 {supply-near_rail}

* Sources: bias, and a second bias cell for the POR at the low supply
ibias 0 ibias 10u
ribias_shunt ibias 0 100meg
xbias ibias nb pb vdda 0 bias
ibias_low 0 ibias_low 10u
ribias_low_shunt ibias_low 0 100meg
xbias_low ibias_low nb_low pb_low vdda_low 0 bias

* level_up: held with the input low and high, held with VLOGIC lost, running low and high
* Each has its own VDDA feed, so that its current is read.
vup_hl vdda vdda_up_hl 0
vup_hh vdda vdda_up_hh 0
vup_h0 vdda vdda_up_h0 0
vup_rl vdda vdda_up_rl 0
vup_rh vdda vdda_up_rh 0
xup_hl 0 up_hl upb_hl vlogic vdda_up_hl 0 vdda level_up
xup_hh vlogic up_hh upb_hh vlogic vdda_up_hh 0 vdda level_up
xup_h0 0 up_h0 upb_h0 vlogic_off vdda_up_h0 0 vdda level_up
xup_rl 0 up_rl upb_rl vlogic vdda_up_rl 0 0 level_up
xup_rh vlogic up_rh upb_rh vlogic vdda_up_rh 0 0 level_up

* level_down: input low and high, with VLOGIC and with VLOGIC lost
xdn_l 0 dn_l vlogic 0 level_down
xdn_h vdda dn_h vlogic 0 level_down
xdn_0l 0 dn_0l vlogic_off 0 level_down
xdn_0h vdda dn_0h vlogic_off 0 level_down

* hold_gate: forced (holdb low) and passing, input low and high
vhg_f vdda vdda_hg_f 0
xhg_fl 0 0 hg_fl hgb_fl vdda_hg_f 0 hold_gate
xhg_fh vdda 0 hg_fh hgb_fh vdda_hg_f 0 hold_gate
xhg_pl 0 vdda hg_pl hgb_pl vdda 0 hold_gate
xhg_ph vdda vdda hg_ph hgb_ph vdda 0 hold_gate

* por: released; in reset below its trip; in reset with VLOGIC lost; in reset with the tails flag low
xpor_on vdda 0 vlogic nb pb vdda por_ready_on por_hold_on por
xpor_supply vdda_low 0 vlogic nb_low pb_low vdda_low por_ready_supply por_hold_supply por
xpor_logic vdda 0 vlogic_off nb pb vdda por_ready_logic por_hold_logic por
xpor_tails vdda 0 vlogic nb pb 0 por_ready_tails por_hold_tails por

* clock_watchdog: disarmed with CLK low and high; disarmed in the POR's hold; the same with VLOGIC
* lost; armed with CLK stopped low and high, which in DC is tripped
vwd_d vdda vdda_wd_d 0
xwd_dl 0 0 0 wd_trip_dl wd_hold_dl wd_clamp_hold_dl nb pb vlogic vdda_wd_d 0 clock_watchdog
xwd_dh vlogic 0 0 wd_trip_dh wd_hold_dh wd_clamp_hold_dh nb pb vlogic vdda_wd_d 0 clock_watchdog
xwd_p 0 0 vdda wd_trip_p wd_hold_p wd_clamp_hold_p nb pb vlogic vdda 0 clock_watchdog
xwd_0 0 0 vdda wd_trip_0 wd_hold_0 wd_clamp_hold_0 nb pb vlogic_off vdda 0 clock_watchdog
xwd_tl 0 vlogic 0 wd_trip_tl wd_hold_tl wd_clamp_hold_tl nb pb vlogic vdda 0 clock_watchdog
xwd_th vlogic vlogic 0 wd_trip_th wd_hold_th wd_clamp_hold_th nb pb vlogic vdda 0 clock_watchdog

* comparator: clock low, VM above and below VMID and near either rail, each holding a decision
vcmp vdda vdda_cmp 0
xcmp_above above middle 0 cmp_above cmpb_above vdda_cmp 0 comparator
xcmp_below below middle 0 cmp_below cmpb_below vdda_cmp 0 comparator
xcmp_low rail_low middle 0 cmp_low cmpb_low vdda_cmp 0 comparator
xcmp_high rail_high middle 0 cmp_high cmpb_high vdda_cmp 0 comparator
.nodeset v(cmp_above)={supply} v(cmpb_above)=0 v(cmp_below)=0 v(cmpb_below)={supply}
.nodeset v(cmp_low)=0 v(cmpb_low)={supply} v(cmp_high)={supply} v(cmpb_high)=0

* compliance: off with OUT at VMID and near either rail; on with OUT at VMID and tripped at either rail
vcp_off vdda vdda_cp_off 0
xcp_off_mid middle middle 0 vdda_cp_off clip_off_mid nb pb vdda_cp_off 0 compliance
xcp_off_low rail_low rail_low 0 vdda_cp_off clip_off_low nb pb vdda_cp_off 0 compliance
xcp_off_high rail_high rail_high 0 vdda_cp_off clip_off_high nb pb vdda_cp_off 0 compliance
xcp_on_mid middle middle vdda 0 clip_on_mid nb pb vdda 0 compliance
xcp_on_low rail_low rail_low vdda 0 clip_on_low nb pb vdda 0 compliance
xcp_on_high rail_high rail_high vdda 0 clip_on_high nb pb vdda 0 compliance

* Control
.control
set num_threads=1
op
let hi = supply
let lo = 0
let logic_hi = logic
let low_hi = supply_low
* margin: a tenth of the lowest supply, well inside the threshold's drop (about 1 V) at which a
* node left to a source follower's leakage rests
let margin = 0.3
let off_level = 0
let checked = 0
let worst = 0
let want_node = 1

* node, then the level that the state sets
foreach tok
* level_up held: input low, input high, VLOGIC lost
+ xup_hl.inb logic_hi xup_hl.a hi xup_hl.b lo xup_hl.sa hi xup_hl.holdb lo up_hl lo upb_hl hi
+ xup_hh.inb lo xup_hh.a hi xup_hh.b lo xup_hh.sa hi xup_hh.holdb lo up_hh lo upb_hh hi
+ xup_h0.inb lo xup_h0.a hi xup_h0.b lo xup_h0.sa hi xup_h0.holdb lo up_h0 lo upb_h0 hi
* level_up running: input low, input high
+ xup_rl.inb logic_hi xup_rl.a hi xup_rl.b lo xup_rl.sa lo xup_rl.holdb hi up_rl lo upb_rl hi
+ xup_rh.inb lo xup_rh.a lo xup_rh.b hi xup_rh.sa lo xup_rh.holdb hi up_rh hi upb_rh lo
* level_down: with VLOGIC, then with VLOGIC lost (every node at its lost rail)
+ xdn_l.mid logic_hi dn_l lo xdn_h.mid lo dn_h logic_hi
+ xdn_0l.mid lo dn_0l lo xdn_0h.mid lo dn_0h lo
* hold_gate forced, input low and high; passing, input low and high
+ xhg_fl.stack hi hgb_fl hi hg_fl lo xhg_fh.stack hi hgb_fh hi hg_fh lo
+ xhg_pl.stack lo hgb_pl hi hg_pl lo xhg_ph.stack lo hgb_ph lo hg_ph hi
* por released; left out in every state: sense, extra while joined to it, the bias flag's pull-up
* (weak_1, weak_2) and the VLOGIC and bias flags' sense nodes, each carrying a bias current
+ xpor_on.extra lo xpor_on.supply_low lo xpor_on.supply_ok hi xpor_on.vlogic_ok hi xpor_on.bias_ok hi
+ xpor_on.stack_1 lo xpor_on.stack_2 lo xpor_on.stack_3 lo por_hold_on lo por_ready_on hi
* por below its trip, at its own supply
+ xpor_supply.supply_low low_hi xpor_supply.supply_ok lo xpor_supply.vlogic_ok low_hi xpor_supply.bias_ok low_hi
+ xpor_supply.stack_1 lo xpor_supply.stack_2 lo xpor_supply.stack_3 lo por_hold_supply low_hi por_ready_supply lo
* por with VLOGIC lost: the VLOGIC flag's sense node carries no current and is checked
+ xpor_logic.extra lo xpor_logic.supply_low lo xpor_logic.supply_ok hi xpor_logic.logic_low hi xpor_logic.vlogic_ok lo
+ xpor_logic.bias_ok hi xpor_logic.stack_1 hi xpor_logic.stack_2 lo xpor_logic.stack_3 lo por_hold_logic hi por_ready_logic lo
* por with the tails flag low
+ xpor_tails.extra lo xpor_tails.supply_low lo xpor_tails.supply_ok hi xpor_tails.vlogic_ok hi xpor_tails.bias_ok hi
+ xpor_tails.stack_1 hi xpor_tails.stack_2 hi xpor_tails.stack_3 lo por_hold_tails hi por_ready_tails lo
* clock_watchdog disarmed, CLK low
+ xwd_dl.idle_sense hi xwd_dl.armed lo xwd_dl.clear hi xwd_dl.clock_inverted logic_hi xwd_dl.clock_gate_stack logic_hi
+ xwd_dl.clock_gated lo xwd_dl.shifted_not_clock hi xwd_dl.shifted_clock hi xwd_dl.pull_not_clock hi xwd_dl.pull_clock hi
+ xwd_dl.clock_high lo xwd_dl.clock_low lo xwd_dl.ramp_low hi xwd_dl.low_sink lo xwd_dl.sense_low lo
+ xwd_dl.ramp_high hi xwd_dl.high_sink lo xwd_dl.sense_high lo
+ xwd_dl.tripped_stack lo xwd_dl.tripped lo xwd_dl.untripped_stack_1 hi xwd_dl.untripped_stack_2 hi xwd_dl.untripped hi
+ xwd_dl.trip_inverted hi wd_trip_dl lo xwd_dl.hold_stack hi xwd_dl.hold_inverted hi wd_hold_dl lo
+ xwd_dl.release_ramp hi xwd_dl.release_sink lo xwd_dl.release_sense lo xwd_dl.release_sharp hi wd_clamp_hold_dl lo
* disarmed, CLK high
+ xwd_dh.idle_sense hi xwd_dh.armed lo xwd_dh.clear hi xwd_dh.clock_inverted logic_hi xwd_dh.clock_gate_stack logic_hi
+ xwd_dh.clock_gated lo xwd_dh.shifted_not_clock hi xwd_dh.shifted_clock hi xwd_dh.pull_not_clock hi xwd_dh.pull_clock hi
+ xwd_dh.clock_high lo xwd_dh.clock_low lo xwd_dh.ramp_low hi xwd_dh.low_sink lo xwd_dh.sense_low lo
+ xwd_dh.ramp_high hi xwd_dh.high_sink lo xwd_dh.sense_high lo
+ xwd_dh.tripped_stack lo xwd_dh.tripped lo xwd_dh.untripped_stack_1 hi xwd_dh.untripped_stack_2 hi xwd_dh.untripped hi
+ xwd_dh.trip_inverted hi wd_trip_dh lo xwd_dh.hold_stack hi xwd_dh.hold_inverted hi wd_hold_dh lo
+ xwd_dh.release_ramp hi xwd_dh.release_sink lo xwd_dh.release_sense lo xwd_dh.release_sharp hi wd_clamp_hold_dh lo
* disarmed in the POR's hold
+ xwd_p.idle_sense hi xwd_p.armed lo xwd_p.clear hi xwd_p.clock_inverted logic_hi xwd_p.clock_gate_stack logic_hi
+ xwd_p.clock_gated lo xwd_p.shifted_not_clock hi xwd_p.shifted_clock hi xwd_p.pull_not_clock hi xwd_p.pull_clock hi
+ xwd_p.clock_high lo xwd_p.clock_low lo xwd_p.ramp_low hi xwd_p.low_sink lo xwd_p.sense_low lo
+ xwd_p.ramp_high hi xwd_p.high_sink lo xwd_p.sense_high lo
+ xwd_p.tripped_stack lo xwd_p.tripped lo xwd_p.untripped_stack_1 hi xwd_p.untripped_stack_2 hi xwd_p.untripped hi
+ xwd_p.trip_inverted hi wd_trip_p lo xwd_p.hold_stack lo xwd_p.hold_inverted lo wd_hold_p hi
+ xwd_p.release_ramp lo xwd_p.release_sink lo xwd_p.release_sense hi xwd_p.release_sharp lo wd_clamp_hold_p hi
* the POR's hold with VLOGIC lost
+ xwd_0.idle_sense hi xwd_0.armed lo xwd_0.clear hi xwd_0.clock_inverted lo xwd_0.clock_gate_stack lo
+ xwd_0.clock_gated lo xwd_0.shifted_not_clock hi xwd_0.shifted_clock hi xwd_0.pull_not_clock hi xwd_0.pull_clock hi
+ xwd_0.clock_high lo xwd_0.clock_low lo xwd_0.ramp_low hi xwd_0.low_sink lo xwd_0.sense_low lo
+ xwd_0.ramp_high hi xwd_0.high_sink lo xwd_0.sense_high lo
+ xwd_0.tripped_stack lo xwd_0.tripped lo xwd_0.untripped_stack_1 hi xwd_0.untripped_stack_2 hi xwd_0.untripped hi
+ xwd_0.trip_inverted hi wd_trip_0 lo xwd_0.hold_stack lo xwd_0.hold_inverted lo wd_hold_0 hi
+ xwd_0.release_ramp lo xwd_0.release_sink lo xwd_0.release_sense hi xwd_0.release_sharp lo wd_clamp_hold_0 hi
* tripped with CLK stopped low: ramp_high's sink and sense_low's load carry their currents
+ xwd_tl.idle_sense lo xwd_tl.armed hi xwd_tl.clear lo xwd_tl.clock_inverted logic_hi xwd_tl.clock_gate_stack lo
+ xwd_tl.clock_gated lo xwd_tl.shifted_not_clock hi xwd_tl.shifted_clock lo xwd_tl.pull_not_clock lo xwd_tl.pull_clock lo
+ xwd_tl.clock_high lo xwd_tl.clock_low hi xwd_tl.ramp_low lo xwd_tl.low_sink lo xwd_tl.sense_low hi
+ xwd_tl.ramp_high hi xwd_tl.sense_high lo
+ xwd_tl.tripped_stack hi xwd_tl.tripped hi xwd_tl.untripped_stack_1 lo xwd_tl.untripped_stack_2 lo xwd_tl.untripped lo
+ xwd_tl.trip_inverted lo wd_trip_tl hi xwd_tl.hold_stack hi xwd_tl.hold_inverted lo wd_hold_tl hi
+ xwd_tl.release_ramp lo xwd_tl.release_sink lo xwd_tl.release_sense hi xwd_tl.release_sharp lo wd_clamp_hold_tl hi
* tripped with CLK stopped high: ramp_low's sink and sense_high's load carry their currents
+ xwd_th.idle_sense lo xwd_th.armed hi xwd_th.clear lo xwd_th.clock_inverted lo xwd_th.clock_gate_stack lo
+ xwd_th.clock_gated logic_hi xwd_th.shifted_not_clock lo xwd_th.shifted_clock hi xwd_th.pull_not_clock lo xwd_th.pull_clock lo
+ xwd_th.clock_high hi xwd_th.clock_low lo xwd_th.ramp_low hi xwd_th.sense_low lo
+ xwd_th.ramp_high lo xwd_th.high_sink lo xwd_th.sense_high hi
+ xwd_th.tripped_stack hi xwd_th.tripped hi xwd_th.untripped_stack_1 lo xwd_th.untripped_stack_2 lo xwd_th.untripped lo
+ xwd_th.trip_inverted lo wd_trip_th hi xwd_th.hold_stack hi xwd_th.hold_inverted lo wd_hold_th hi
+ xwd_th.release_ramp lo xwd_th.release_sink lo xwd_th.release_sense hi xwd_th.release_sharp lo wd_clamp_hold_th hi
* comparator, clock low
+ xcmp_above.tail hi xcmp_above.xp hi xcmp_above.xn hi xcmp_above.on_p hi xcmp_above.on_n hi xcmp_above.set lo
+ xcmp_above.clear lo xcmp_above.out_mid hi xcmp_above.outb_mid hi cmp_above hi cmpb_above lo
+ xcmp_below.tail hi xcmp_below.xp hi xcmp_below.xn hi xcmp_below.on_p hi xcmp_below.on_n hi xcmp_below.set lo
+ xcmp_below.clear lo xcmp_below.out_mid hi xcmp_below.outb_mid hi cmp_below lo cmpb_below hi
+ xcmp_low.tail hi xcmp_low.xp hi xcmp_low.xn hi xcmp_low.on_p hi xcmp_low.on_n hi xcmp_low.set lo
+ xcmp_low.clear lo xcmp_low.out_mid hi xcmp_low.outb_mid hi cmp_low lo cmpb_low hi
+ xcmp_high.tail hi xcmp_high.xp hi xcmp_high.xn hi xcmp_high.on_p hi xcmp_high.on_n hi xcmp_high.set lo
+ xcmp_high.clear lo xcmp_high.out_mid hi xcmp_high.outb_mid hi cmp_high hi cmpb_high lo
* compliance off, OUT at VMID and near either rail
+ xcp_off_mid.trip_n_feed hi xcp_off_mid.trip_n lo xcp_off_mid.sense_n hi xcp_off_mid.load_n hi xcp_off_mid.trip_p_sink lo
+ xcp_off_mid.trip_p hi xcp_off_mid.sense_p lo xcp_off_mid.load_p lo xcp_off_mid.sense_pb hi xcp_off_mid.nand_mid lo clip_off_mid lo
+ xcp_off_low.trip_n_feed hi xcp_off_low.trip_n lo xcp_off_low.sense_n hi xcp_off_low.load_n hi xcp_off_low.trip_p_sink lo
+ xcp_off_low.trip_p hi xcp_off_low.sense_p lo xcp_off_low.load_p lo xcp_off_low.sense_pb hi xcp_off_low.nand_mid lo clip_off_low lo
+ xcp_off_high.trip_n_feed hi xcp_off_high.trip_n lo xcp_off_high.sense_n hi xcp_off_high.load_n hi xcp_off_high.trip_p_sink lo
+ xcp_off_high.trip_p hi xcp_off_high.sense_p lo xcp_off_high.load_p lo xcp_off_high.sense_pb hi xcp_off_high.nand_mid lo clip_off_high lo
* compliance on: the references and sense nodes carry their currents; the flag's gate is checked
+ xcp_on_mid.sense_pb hi xcp_on_mid.nand_mid lo clip_on_mid lo
+ xcp_on_low.sense_pb hi xcp_on_low.nand_mid lo clip_on_low hi
+ xcp_on_high.sense_pb lo xcp_on_high.nand_mid hi clip_on_high hi
  if want_node
    set node = $tok
    let want_node = 0
  else
    let expected = $tok
    let level = v($node)
    let checked = checked + 1
    let worst = max(worst, abs(level - expected))
    if abs(level - expected) gt margin
      let off_level = off_level + 1
      echo off level: $node at $&level V against $&expected V
    end
    let want_node = 1
  end
end

* watchdog's sink and load chains, every unit at VSS where it carries no current
foreach chain xwd_dl.low_sink xwd_dl.high_sink xwd_dh.low_sink xwd_dh.high_sink xwd_p.low_sink xwd_p.high_sink
+ xwd_0.low_sink xwd_0.high_sink xwd_tl.low_sink xwd_th.high_sink
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    set node = {$chain}_{$k}
    let level = v($node)
    let checked = checked + 1
    let worst = max(worst, abs(level))
    if abs(level) gt margin
      let off_level = off_level + 1
      echo off level: $node at $&level V against 0 V
    end
  end
end
foreach chain xwd_dl.low_load xwd_dl.high_load xwd_dh.low_load xwd_dh.high_load xwd_p.low_load xwd_p.high_load
+ xwd_0.low_load xwd_0.high_load xwd_tl.high_load xwd_th.low_load
  foreach k 1 2 3
    set node = {$chain}_{$k}
    let level = v($node)
    let checked = checked + 1
    let worst = max(worst, abs(level))
    if abs(level) gt margin
      let off_level = off_level + 1
      echo off level: $node at $&level V against 0 V
    end
  end
end

echo nodes_checked = $&checked
echo nodes_off_level = $&off_level
echo worst_distance_v = $&worst

* VDDA current of the held and forced blocks: no clamp meets a driver
let up_held_na = 1e9 * (i(vup_hl) + i(vup_hh) + i(vup_h0)) / 3
let hold_gate_forced_na = 1e9 * i(vhg_f) / 2
let watchdog_disarmed_na = 1e9 * i(vwd_d) / 2
let comparator_idle_na = 1e9 * i(vcmp) / 4
let compliance_off_na = 1e9 * i(vcp_off) / 3
echo up_held_na = $&up_held_na
echo hold_gate_forced_na = $&hold_gate_forced_na
echo watchdog_disarmed_na = $&watchdog_disarmed_na
echo comparator_idle_na = $&comparator_idle_na
echo compliance_off_na = $&compliance_off_na
.endc
.end
