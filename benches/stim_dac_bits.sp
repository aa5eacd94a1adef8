* stim_dac: each collapsed bit and the reference against separate stim_unit instances, and the off states held

* Options
* Tight tolerances: the check compares currents to a thousandth of a percent and switch drops of 10 mV.
.option reltol=1e-6 vntol=1e-9

* Parameters
* The control block sets the state of each operating point: on, sink, source and the code. probe
* pushes every node that the state holds against its level (100 pA), so that a node held only by
* leakage moves away from it while a clamped node stays within millivolts.
.param on_level=1
.param sink_level=1
.param source_level=0
.param code=63
.param probe=0
.func bit(x, w) {floor(x/w) - 2*floor(x/(2*w))}
.csparam half_supply={vdd/2}

* Supplies
vvdda vdda 0 {vdd}
vvss vss 0 0

* Sources
* IBIAS from the host; the controls at the levels of the DAC's up shifters
ibias vss ibias 10u
von on vss {vdd*on_level}
vonb onb vss {vdd*(1-on_level)}
vsink sink vss {vdd*sink_level}
vsinkb sinkb vss {vdd*(1-sink_level)}
vsource source vss {vdd*source_level}
vsourceb sourceb vss {vdd*(1-source_level)}
va5 a5 vss {vdd*bit(code, 32)}
vab5 ab5 vss {vdd*(1-bit(code, 32))}
va4 a4 vss {vdd*bit(code, 16)}
vab4 ab4 vss {vdd*(1-bit(code, 16))}
va3 a3 vss {vdd*bit(code, 8)}
vab3 ab3 vss {vdd*(1-bit(code, 8))}
va2 a2 vss {vdd*bit(code, 4)}
vab2 ab2 vss {vdd*(1-bit(code, 4))}
va1 a1 vss {vdd*bit(code, 2)}
vab1 ab1 vss {vdd*(1-bit(code, 2))}
va0 a0 vss {vdd*bit(code, 1)}
vab0 ab0 vss {vdd*(1-bit(code, 1))}
* OUT at VMID
vout out vss {vdd/2}

* DUT
xbias ibias nb pb vdda vss bias
xdac out a5 a4 a3 a2 a1 a0 ab5 ab4 ab3 ab2 ab1 ab0 on onb sink sinkb source sourceb nb pb vdda vss stim_dac

* Separate units
* Each bit's units and the reference's five see the collapsed devices' own gate and tap voltages
* through unity-gain copies, with their port currents read by 0 V sources.
egate_ref gate_ref vss xdac.reference vss 1
eout_ref out_copy_ref vss xdac.reference_tap vss 1
vunits_out_ref out_copy_ref out_ref 0
xunit1_ref out_ref vss gate_ref on onb vss stim_unit
xunit2_ref out_ref vss gate_ref on onb vss stim_unit
xunit3_ref out_ref vss gate_ref on onb vss stim_unit
xunit4_ref out_ref vss gate_ref on onb vss stim_unit
xunit5_ref out_ref vss gate_ref on onb vss stim_unit
egate5 gate_copy5 vss xdac.gate5 vss 1
eout5 out_copy5 vss xdac.out_tap5 vss 1
vunits_out5 out_copy5 out_units5 0
eidle5 idle_copy5 vss xdac.idle_tap5 vss 1
vunits_idle5 idle_copy5 idle_units5 0
xunit1_bit5 out_units5 idle_units5 gate_copy5 sink sinkb vss stim_unit
xunit2_bit5 out_units5 idle_units5 gate_copy5 sink sinkb vss stim_unit
xunit3_bit5 out_units5 idle_units5 gate_copy5 sink sinkb vss stim_unit
xunit4_bit5 out_units5 idle_units5 gate_copy5 sink sinkb vss stim_unit
xunit5_bit5 out_units5 idle_units5 gate_copy5 sink sinkb vss stim_unit
xunit6_bit5 out_units5 idle_units5 gate_copy5 sink sinkb vss stim_unit
xunit7_bit5 out_units5 idle_units5 gate_copy5 sink sinkb vss stim_unit
xunit8_bit5 out_units5 idle_units5 gate_copy5 sink sinkb vss stim_unit
xunit9_bit5 out_units5 idle_units5 gate_copy5 sink sinkb vss stim_unit
xunit10_bit5 out_units5 idle_units5 gate_copy5 sink sinkb vss stim_unit
xunit11_bit5 out_units5 idle_units5 gate_copy5 sink sinkb vss stim_unit
xunit12_bit5 out_units5 idle_units5 gate_copy5 sink sinkb vss stim_unit
xunit13_bit5 out_units5 idle_units5 gate_copy5 sink sinkb vss stim_unit
xunit14_bit5 out_units5 idle_units5 gate_copy5 sink sinkb vss stim_unit
xunit15_bit5 out_units5 idle_units5 gate_copy5 sink sinkb vss stim_unit
xunit16_bit5 out_units5 idle_units5 gate_copy5 sink sinkb vss stim_unit
xunit17_bit5 out_units5 idle_units5 gate_copy5 sink sinkb vss stim_unit
xunit18_bit5 out_units5 idle_units5 gate_copy5 sink sinkb vss stim_unit
xunit19_bit5 out_units5 idle_units5 gate_copy5 sink sinkb vss stim_unit
xunit20_bit5 out_units5 idle_units5 gate_copy5 sink sinkb vss stim_unit
xunit21_bit5 out_units5 idle_units5 gate_copy5 sink sinkb vss stim_unit
xunit22_bit5 out_units5 idle_units5 gate_copy5 sink sinkb vss stim_unit
xunit23_bit5 out_units5 idle_units5 gate_copy5 sink sinkb vss stim_unit
xunit24_bit5 out_units5 idle_units5 gate_copy5 sink sinkb vss stim_unit
xunit25_bit5 out_units5 idle_units5 gate_copy5 sink sinkb vss stim_unit
xunit26_bit5 out_units5 idle_units5 gate_copy5 sink sinkb vss stim_unit
xunit27_bit5 out_units5 idle_units5 gate_copy5 sink sinkb vss stim_unit
xunit28_bit5 out_units5 idle_units5 gate_copy5 sink sinkb vss stim_unit
xunit29_bit5 out_units5 idle_units5 gate_copy5 sink sinkb vss stim_unit
xunit30_bit5 out_units5 idle_units5 gate_copy5 sink sinkb vss stim_unit
xunit31_bit5 out_units5 idle_units5 gate_copy5 sink sinkb vss stim_unit
xunit32_bit5 out_units5 idle_units5 gate_copy5 sink sinkb vss stim_unit
egate4 gate_copy4 vss xdac.gate4 vss 1
eout4 out_copy4 vss xdac.out_tap4 vss 1
vunits_out4 out_copy4 out_units4 0
eidle4 idle_copy4 vss xdac.idle_tap4 vss 1
vunits_idle4 idle_copy4 idle_units4 0
xunit1_bit4 out_units4 idle_units4 gate_copy4 sink sinkb vss stim_unit
xunit2_bit4 out_units4 idle_units4 gate_copy4 sink sinkb vss stim_unit
xunit3_bit4 out_units4 idle_units4 gate_copy4 sink sinkb vss stim_unit
xunit4_bit4 out_units4 idle_units4 gate_copy4 sink sinkb vss stim_unit
xunit5_bit4 out_units4 idle_units4 gate_copy4 sink sinkb vss stim_unit
xunit6_bit4 out_units4 idle_units4 gate_copy4 sink sinkb vss stim_unit
xunit7_bit4 out_units4 idle_units4 gate_copy4 sink sinkb vss stim_unit
xunit8_bit4 out_units4 idle_units4 gate_copy4 sink sinkb vss stim_unit
xunit9_bit4 out_units4 idle_units4 gate_copy4 sink sinkb vss stim_unit
xunit10_bit4 out_units4 idle_units4 gate_copy4 sink sinkb vss stim_unit
xunit11_bit4 out_units4 idle_units4 gate_copy4 sink sinkb vss stim_unit
xunit12_bit4 out_units4 idle_units4 gate_copy4 sink sinkb vss stim_unit
xunit13_bit4 out_units4 idle_units4 gate_copy4 sink sinkb vss stim_unit
xunit14_bit4 out_units4 idle_units4 gate_copy4 sink sinkb vss stim_unit
xunit15_bit4 out_units4 idle_units4 gate_copy4 sink sinkb vss stim_unit
xunit16_bit4 out_units4 idle_units4 gate_copy4 sink sinkb vss stim_unit
egate3 gate_copy3 vss xdac.gate3 vss 1
eout3 out_copy3 vss xdac.out_tap3 vss 1
vunits_out3 out_copy3 out_units3 0
eidle3 idle_copy3 vss xdac.idle_tap3 vss 1
vunits_idle3 idle_copy3 idle_units3 0
xunit1_bit3 out_units3 idle_units3 gate_copy3 sink sinkb vss stim_unit
xunit2_bit3 out_units3 idle_units3 gate_copy3 sink sinkb vss stim_unit
xunit3_bit3 out_units3 idle_units3 gate_copy3 sink sinkb vss stim_unit
xunit4_bit3 out_units3 idle_units3 gate_copy3 sink sinkb vss stim_unit
xunit5_bit3 out_units3 idle_units3 gate_copy3 sink sinkb vss stim_unit
xunit6_bit3 out_units3 idle_units3 gate_copy3 sink sinkb vss stim_unit
xunit7_bit3 out_units3 idle_units3 gate_copy3 sink sinkb vss stim_unit
xunit8_bit3 out_units3 idle_units3 gate_copy3 sink sinkb vss stim_unit
egate2 gate_copy2 vss xdac.gate2 vss 1
eout2 out_copy2 vss xdac.out_tap2 vss 1
vunits_out2 out_copy2 out_units2 0
eidle2 idle_copy2 vss xdac.idle_tap2 vss 1
vunits_idle2 idle_copy2 idle_units2 0
xunit1_bit2 out_units2 idle_units2 gate_copy2 sink sinkb vss stim_unit
xunit2_bit2 out_units2 idle_units2 gate_copy2 sink sinkb vss stim_unit
xunit3_bit2 out_units2 idle_units2 gate_copy2 sink sinkb vss stim_unit
xunit4_bit2 out_units2 idle_units2 gate_copy2 sink sinkb vss stim_unit
egate1 gate_copy1 vss xdac.gate1 vss 1
eout1 out_copy1 vss xdac.out_tap1 vss 1
vunits_out1 out_copy1 out_units1 0
eidle1 idle_copy1 vss xdac.idle_tap1 vss 1
vunits_idle1 idle_copy1 idle_units1 0
xunit1_bit1 out_units1 idle_units1 gate_copy1 sink sinkb vss stim_unit
xunit2_bit1 out_units1 idle_units1 gate_copy1 sink sinkb vss stim_unit
egate0 gate_copy0 vss xdac.gate0 vss 1
eout0 out_copy0 vss xdac.out_tap0 vss 1
vunits_out0 out_copy0 out_units0 0
eidle0 idle_copy0 vss xdac.idle_tap0 vss 1
vunits_idle0 idle_copy0 idle_units0 0
xunit1_bit0 out_units0 idle_units0 gate_copy0 sink sinkb vss stim_unit

* Pushes against the held levels
* Off, the feed, the cascode biases, the mirror and the dummy's drain follower sit at the rail their
* neighbours are forced to.
iprobe_feed_copy xdac.feed_copy vss {probe*(1-on_level)}
iprobe_feed xdac.feed vss {probe*(1-on_level)}
iprobe_feed_bias xdac.feed_bias vss {probe*(1-on_level)}
iprobe_feed_bias_mid xdac.feed_bias_mid vss {probe*(1-on_level)}
iprobe_cascode_n_feed xdac.cascode_n_feed vss {probe*(1-on_level)}
iprobe_cascode_p xdac.cascode_p vss {probe*(1-on_level)}
iprobe_mirror_in xdac.mirror_in vss {probe*(1-on_level)}
iprobe_diode_tap xdac.diode_tap vss {probe*(1-on_level)}
iprobe_mirror_tap xdac.mirror_tap vss {probe*(1-on_level)}
iprobe_idle_join xdac.idle_join vss {probe*(1-on_level)}
iprobe_feed_bias_sink vdda xdac.feed_bias_sink {probe*(1-on_level)}
iprobe_reference vdda xdac.reference {probe*(1-on_level)}
iprobe_reference_sink_tap vdda xdac.reference_sink_tap {probe*(1-on_level)}
iprobe_reference_tap vdda xdac.reference_tap {probe*(1-on_level)}
iprobe_cascode_n vdda xdac.cascode_n {probe*(1-on_level)}
iprobe_cascode_out vdda xdac.cascode_out {probe*(1-on_level)}
iprobe_cascode_p_sink vdda xdac.cascode_p_sink {probe*(1-on_level)}
iprobe_dummy_level_top vdda xdac.dummy_level_top {probe*(1-on_level)}
iprobe_dummy_level vdda xdac.dummy_level {probe*(1-on_level)}
iprobe_dummy_level_sink vdda xdac.dummy_level_sink {probe*(1-on_level)}
iprobe_dummy_drain vdda xdac.dummy_drain {probe*(1-on_level)}
* A steering line that steers nothing sits at vdda.
iprobe_steer_anodic xdac.steer_anodic vss {probe*(1-on_level*source_level)}
iprobe_steer_dummy xdac.steer_dummy vss {probe*(1-on_level*(1-source_level))}
iprobe_cascode_out_bleed vdda xdac.cascode_out_bleed {probe}
* A bit's nodes, off or unused: its gate lines at vss, its taps at cascode_n (vss while off)
iprobe_gate5 vdda xdac.gate5 {probe*(1-on_level*bit(code, 32))}
iprobe_cascode_out5 vdda xdac.cascode_out5 {probe*(1-on_level*bit(code, 32))}
iprobe_sink_tap5 vdda xdac.sink_tap5 {probe*(1-on_level*bit(code, 32))}
iprobe_out_tap5 vdda xdac.out_tap5 {probe*(1-on_level*bit(code, 32))}
iprobe_idle_tap5 vdda xdac.idle_tap5 {probe*(1-on_level*bit(code, 32))}
iprobe_gate4 vdda xdac.gate4 {probe*(1-on_level*bit(code, 16))}
iprobe_cascode_out4 vdda xdac.cascode_out4 {probe*(1-on_level*bit(code, 16))}
iprobe_sink_tap4 vdda xdac.sink_tap4 {probe*(1-on_level*bit(code, 16))}
iprobe_out_tap4 vdda xdac.out_tap4 {probe*(1-on_level*bit(code, 16))}
iprobe_idle_tap4 vdda xdac.idle_tap4 {probe*(1-on_level*bit(code, 16))}
iprobe_gate3 vdda xdac.gate3 {probe*(1-on_level*bit(code, 8))}
iprobe_cascode_out3 vdda xdac.cascode_out3 {probe*(1-on_level*bit(code, 8))}
iprobe_sink_tap3 vdda xdac.sink_tap3 {probe*(1-on_level*bit(code, 8))}
iprobe_out_tap3 vdda xdac.out_tap3 {probe*(1-on_level*bit(code, 8))}
iprobe_idle_tap3 vdda xdac.idle_tap3 {probe*(1-on_level*bit(code, 8))}
iprobe_gate2 vdda xdac.gate2 {probe*(1-on_level*bit(code, 4))}
iprobe_cascode_out2 vdda xdac.cascode_out2 {probe*(1-on_level*bit(code, 4))}
iprobe_sink_tap2 vdda xdac.sink_tap2 {probe*(1-on_level*bit(code, 4))}
iprobe_out_tap2 vdda xdac.out_tap2 {probe*(1-on_level*bit(code, 4))}
iprobe_idle_tap2 vdda xdac.idle_tap2 {probe*(1-on_level*bit(code, 4))}
iprobe_gate1 vdda xdac.gate1 {probe*(1-on_level*bit(code, 2))}
iprobe_cascode_out1 vdda xdac.cascode_out1 {probe*(1-on_level*bit(code, 2))}
iprobe_sink_tap1 vdda xdac.sink_tap1 {probe*(1-on_level*bit(code, 2))}
iprobe_out_tap1 vdda xdac.out_tap1 {probe*(1-on_level*bit(code, 2))}
iprobe_idle_tap1 vdda xdac.idle_tap1 {probe*(1-on_level*bit(code, 2))}
iprobe_gate0 vdda xdac.gate0 {probe*(1-on_level*bit(code, 1))}
iprobe_cascode_out0 vdda xdac.cascode_out0 {probe*(1-on_level*bit(code, 1))}
iprobe_sink_tap0 vdda xdac.sink_tap0 {probe*(1-on_level*bit(code, 1))}
iprobe_out_tap0 vdda xdac.out_tap0 {probe*(1-on_level*bit(code, 1))}
iprobe_idle_tap0 vdda xdac.idle_tap0 {probe*(1-on_level*bit(code, 1))}

* Control
* Figures are kept in control variables, which outlive each operating point's plot.
.control
set num_threads=1

* collapsed bits and reference against separate units, array on at code 63: sink high (current
* through the out switches), then sink low (through the idle switches)
alterparam on_level=1
alterparam source_level=0
alterparam code=63
alterparam probe=0
set current_worst = 0
set drop_worst = 0
foreach level 1 0
  alterparam sink_level=$level
  reset
  op
  let collapsed = @m.xdac.xreference.msky130_fd_pr__nfet_g5v0d10v5[id]
  let units = i(vunits_out_ref)
  let current_error = 100 * abs(collapsed / units - 1)
  let drop_collapsed = v(xdac.reference_tap) - v(xdac.reference_sink_tap)
  let drop_units = v(out_copy_ref) - v(xunit1_ref.tap)
  let drop_error = 100 * abs(drop_collapsed / drop_units - 1)
  echo reference, sink $level: $&units A, current error $&current_error %, switch drop $&drop_units V, error $&drop_error %
  if current_error gt $current_worst
    set current_worst = "$&current_error"
  end
  if drop_error gt $drop_worst
    set drop_worst = "$&drop_error"
  end
  foreach b 5 4 3 2 1 0
    let collapsed = @m.xdac.xbit{$b}.msky130_fd_pr__nfet_g5v0d10v5[id]
    let units = i(vunits_out$b) + i(vunits_idle$b)
    let current_error = 100 * abs(collapsed / units - 1)
    if $level eq 1
      let drop_collapsed = v(xdac.out_tap$b) - v(xdac.sink_tap$b)
      let drop_units = v(out_copy$b) - v(xunit1_bit{$b}.tap)
    else
      let drop_collapsed = v(xdac.idle_tap$b) - v(xdac.sink_tap$b)
      let drop_units = v(idle_copy$b) - v(xunit1_bit{$b}.tap)
    end
    let drop_error = 100 * abs(drop_collapsed / drop_units - 1)
    echo bit $b, sink $level: $&units A, current error $&current_error %, switch drop $&drop_units V, error $&drop_error %
    if current_error gt $current_worst
      set current_worst = "$&current_error"
    end
    if drop_error gt $drop_worst
      set drop_worst = "$&drop_error"
    end
  end
end

* off and unused nodes at their held levels, pushed by the probes: on low at each sink and source
* level, on high with sink or source or neither, each at four codes that leave every bit used and
* unused. A used bit's tap behind an open switch, with the array on, is its cascode's and is not
* counted.
alterparam probe=100p
set floating = 0
set states = 0
foreach on_state 0 1
  foreach code_state 0 63 21 42
    foreach sink_state 0 1
      foreach source_state 0 1
        let skip = ($on_state eq 1) and ($sink_state eq 1) and ($source_state eq 1)
        if skip eq 0
          alterparam on_level=$on_state
          alterparam code=$code_state
          alterparam sink_level=$sink_state
          alterparam source_level=$source_state
          reset
          op
          let count = $states + 1
          set states = "$&count"
          let found = 0
          if $on_state eq 0
            foreach node feed_copy feed feed_bias feed_bias_mid cascode_n_feed cascode_p mirror_in diode_tap mirror_tap idle_join
              let off = abs(v(xdac.$node) - v(vdda))
              if off gt 0.05
                echo off its level: $node, on $on_state code $code_state sink $sink_state source $source_state, $&off V
                let found = found + 1
              end
            end
            foreach node feed_bias_sink reference reference_sink_tap reference_tap cascode_n cascode_out cascode_p_sink dummy_level_top dummy_level dummy_level_sink dummy_drain
              let off = abs(v(xdac.$node))
              if off gt 0.05
                echo off its level: $node, on $on_state code $code_state sink $sink_state source $source_state, $&off V
                let found = found + 1
              end
            end
          end
          if ($on_state eq 0) or ($source_state eq 0)
            let off = abs(v(xdac.steer_anodic) - v(vdda))
            if off gt 0.05
              echo off its level: steer_anodic, on $on_state code $code_state sink $sink_state source $source_state, $&off V
              let found = found + 1
            end
          end
          if ($on_state eq 0) or ($source_state eq 1)
            let off = abs(v(xdac.steer_dummy) - v(vdda))
            if off gt 0.05
              echo off its level: steer_dummy, on $on_state code $code_state sink $sink_state source $source_state, $&off V
              let found = found + 1
            end
          end
          let off = abs(v(xdac.cascode_out_bleed))
          if off gt 0.05
            echo off its level: cascode_out_bleed, on $on_state code $code_state sink $sink_state source $source_state, $&off V
            let found = found + 1
          end
          foreach b 5 4 3 2 1 0
            let used = v(a$b) gt half_supply
            if ($on_state eq 0) or (used eq 0)
              foreach node gate cascode_out
                let off = abs(v(xdac.$node$b))
                if off gt 0.05
                  echo off its level: $node$b, on $on_state code $code_state sink $sink_state source $source_state, $&off V
                  let found = found + 1
                end
              end
              foreach node sink_tap out_tap idle_tap
                let off = abs(v(xdac.$node$b) - $on_state * v(xdac.cascode_n))
                if off gt 0.05
                  echo off its level: $node$b, on $on_state code $code_state sink $sink_state source $source_state, $&off V
                  let found = found + 1
                end
              end
            end
          end
          let count = $floating + found
          set floating = "$&count"
        end
      end
    end
  end
end

set bit_error = $current_worst
if $drop_worst gt $current_worst
  set bit_error = $drop_worst
end
echo bit_error_pct = $bit_error
echo current_error_pct = $current_worst
echo drop_error_pct = $drop_worst
echo held_states = $states
echo floating_nodes = $floating
.endc
.end
