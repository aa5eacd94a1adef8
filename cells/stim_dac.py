# Writes cells/stim_dac.spice from a few size parameters: python3 cells/stim_dac.py > cells/stim_dac.spice
import sys
P = dict(
    cn_w=2, cn_l=2,          # cascode_n diode
    cp_w=3, cp_l=2,          # cascode_p diode
    mir_w=800, mir_l=4, mir_nf=8, mir_n=4,
    pc_w=400, pc_l=0.5, pc_nf=4,   # PMOS cascodes
    ps_w=100, ps_l=0.5, ps_nf=2, # PMOS switches
    nc_w=16, nc_l=2, lv_w=200, lv_l=1, sd_w=10, hold_n=8,             # NMOS cascode per unit
    bleed_w=0.42, bleed_l=20, hold_c_w=16,  # cascode_out's pull-down from nb and its capacitor
    df_w=200, df_l=0.5, df_nf=2,  # dummy's drain follower
)
for a in sys.argv[1:]:
    k, v = a.split("=")
    P[k] = float(v) if "." in v else int(v)

# A device of m > 1 stands for m separate copies of itself: m multiplies it and the kit's mult divides
# its mismatch by sqrt(m), as m draws would. Each copy keeps its own width, so it stays in its model bin.
def dev(kind, name, d, g, s, b, w, l, nf=1, m=1):
    ad = round(0.29 * w, 3)
    strips = 1 if nf == 1 else nf // 2 + 1
    pd = round(2 * w / nf * strips + 0.58, 2)
    nfs = f" nf={nf}" if nf > 1 else ""
    ms = f" m={m} mult={m}" if m > 1 else ""
    wf = int(w) if float(w).is_integer() else w
    return f"{name} {d} {g} {s} {b} sky130_fd_pr__{kind}_g5v0d10v5 w={wf} l={l}{nfs}{ms} as={ad} ad={ad} ps={pd} pd={pd}"
def nfet(name, d, g, s, w, l, nf=1, m=1): return dev("nfet", name, d, g, s, "vss", w, l, nf, m)
def pfet(name, d, g, s, w, l, nf=1, m=1): return dev("pfet", name, d, g, s, "vdda", w, l, nf, m)
def nfs(w):  # fingers of at most 100 um
    n = 1
    while w / n > 100: n *= 2
    return n
# stim_unit's devices, for the bits and the reference
def unit(prefix, tap, out_tap, idle_tap, gate, sink, sinkb, n, notes=("", "", "")):
    return [nfet(prefix, tap, gate, "vss", 16, 2, m=n) + notes[0],
            nfet(f"{prefix}_switch_out", out_tap, sink, tap, 2, 0.5, m=n) + notes[1],
            nfet(f"{prefix}_switch_idle", idle_tap, sinkb, tap, 2, 0.5, m=n) + notes[2]]

L = []
A = L.append
A("* stim_dac: biphasic current DAC, 8 uA a code; one NMOS array, steered to OUT or through a 1:1 PMOS mirror")
A("* Written by cells/stim_dac.py from its size parameters; edit the script, not this file.")
A(".subckt stim_dac out a5 a4 a3 a2 a1 a0 ab5 ab4 ab3 ab2 ab1 ab0 on onb sink sinkb source sourceb")
A("+ nb pb vdda vss")
A("")
A("* scheme")
A("* Each unit sinks 8 uA through one of two switches under fixed-gate cascodes: to OUT in the")
A("* cathodic phase, into the PMOS mirror's diode otherwise. The mirror's output goes to OUT through")
A("* its anodic cascode, or to vss (the dummy) through a second one, steered by their gates. No node")
A("* steps between an idle voltage and OUT's, and each pair of steering devices moves on opposite")
A("* edges, so the channel charge that one takes the other gives back.")
A("* A bit of N units is the three devices of stim_unit, each at m=N: the same current as N separate")
A("* units and the same mismatch statistics, in three devices instead of 3N.")
A("* Off (on low), and in an unused bit, every node is held at the rail or bias that its neighbours")
A("* are forced to, by small clamps that are open while the node carries current.")
A("")
A("* reference feed: four copies of the bias block's PMOS reference, 40 uA")
A("* The cascode holds the copies' drains one PMOS Vsg from vdda, as at the reference itself; without")
A("* it the copies run at up to 4 V and give 10 % more at fast_hot.")
A(pfet("xfeed", "feed_copy", "pb", "vdda", 40, 2, m=4) + "   $ 0.25 uA per um at L 2, as in the bias block")
A(pfet("xfeed_cascode", "feed", "feed_bias", "feed_copy", 40, 2, m=4))
A(pfet("xfeed_switch", "reference", "onb", "feed", 4, 0.5))
A(pfet("xfeed_clamp", "feed", "on", "vdda", 1, 0.5) + "   $ off: at vdda, as the cascodes' sources")
A(pfet("xfeed_bias_upper", "feed_bias_mid", "feed_bias_mid", "vdda", 40, 2) + "   $ two reference Vsg below vdda")
A(pfet("xfeed_bias_lower", "feed_bias", "feed_bias", "feed_bias_mid", 40, 2))
A(pfet("xfeed_bias_mid_clamp", "feed_bias_mid", "on", "vdda", 1, 0.5))
A(nfet("xfeed_bias_switch", "feed_bias", "on", "feed_bias_sink", 2, 0.5))
A(nfet("xfeed_bias_sink", "feed_bias_sink", "nb", "vss", 10, 2) + "   $ 10 uA")
A(pfet("xfeed_bias_off", "feed_bias", "on", "vdda", 1, 0.5))
A("")
A("* reference: five units, as a diode through their own switch and cascode, so that their taps")
A("* sit where the array's do")
for line in unit("xreference", "reference_sink_tap", "reference_tap", "vss", "reference", "on", "onb", 5,
                 ("   $ 40 uA", "", "   $ the unit's idle switch: off, it holds the tap at vss")):
    A(line)
A(nfet("xreference_cascode", "reference", "cascode_n", "reference_tap", P['nc_w'] * 5, P['nc_l'], nfs(P['nc_w'] * 5)))
A(nfet("xreference_off", "reference", "onb", "vss", 1, 0.5) + "   $ array off between pairs")
A(nfet("xreference_tap_clamp", "reference_tap", "onb", "vss", 1, 0.5))
A("")
A("* NMOS cascode bias")
A(pfet("xcascode_n_feed", "cascode_n_feed", "pb", "vdda", 32, 2) + "   $ 8 uA")
A(pfet("xcascode_n_switch", "cascode_n", "onb", "cascode_n_feed", 2, 0.5))
A(nfet("xcascode_n_diode", "cascode_n", "cascode_n", "vss", P['cn_w'], P['cn_l']) + "   $ sets the taps near 0.2 V")
A(nfet("xcascode_n_off", "cascode_n", "onb", "vss", 1, 0.5))
A("* The OUT cascodes' gates are held, not pulled down, when on falls: their overlap with OUT would")
A("* otherwise put 0.3 pC into the electrode at the end of every anodic phase. A bleed of about 40 nA")
A("* from nb then takes them to vss over 15 us at code 1 (0.5 pF of their own) and longer at higher")
A("* codes, by which time the output stage holds OUT.")
A(nfet("xcascode_out_hold", "cascode_out", "on", "cascode_n", 2, 0.5))
A(nfet("xcascode_out_clamp", "cascode_out", "onb", "cascode_out_bleed", 1, 0.5))
A(nfet("xcascode_out_bleed", "cascode_out_bleed", "nb", "vss", P['bleed_w'], P['bleed_l']) + "   $ about 40 nA")
A(f"xcascode_out_hold_cap cascode_out vss sky130_fd_pr__cap_mim_m3_1 w={P['hold_c_w']} l={P['hold_c_w']}   $ 0.5 pF")
A("")
A("* PMOS cascode bias")
A(nfet("xcascode_p_sink", "cascode_p_sink", "nb", "vss", 10, 2) + "   $ 10 uA")
A(nfet("xcascode_p_switch", "cascode_p", "on", "cascode_p_sink", 2, 0.5))
A(pfet("xcascode_p_diode", "cascode_p", "cascode_p", "vdda", P['cp_w'], P['cp_l']) + "   $ mirror drains 0.3 to 0.4 V from vdda at full scale")
A(pfet("xcascode_p_off", "cascode_p", "on", "vdda", 1, 0.5))
A("")
A("* bit gates")
A("* AMP is latched for the whole pair, so these switches never move while current flows. An unused")
A("* bit's OUT cascode is held off as well: its units' switches still move with sink, and their")
A("* channel charge, let back into floating taps, would draw 0.06 pC from OUT through a live cascode.")
for b in range(5, -1, -1):
    A(nfet(f"xbit{b}_on", f"gate{b}", f"a{b}", "reference", 1, 0.5))
    A(nfet(f"xbit{b}_off", f"gate{b}", f"ab{b}", "vss", 1, 0.5))
A("")
A("* bits")
A("* Each bit's taps are clamped so that neither of its cascodes conducts: with the array off,")
A("* out_tap to its OUT cascode's gate (held, then bled) and idle_tap to cascode_n (at vss); in an")
A("* unused bit both to cascode_n, so that its switches move no charge between them and its idle")
A("* cascode draws nothing from the mirror's diode. A used bit's tap behind an open switch, with the")
A("* array on, is left to its cascode, which holds it just below conduction: a clamp there would move")
A("* it further at each edge.")
for b in range(5, -1, -1):
    n = 2 ** b
    A(f"* bit {b}: {n} unit{'s' if n > 1 else ''}, cascodes {n} unit{'s' if n > 1 else ''} wide")
    for line in unit(f"xbit{b}", f"sink_tap{b}", f"out_tap{b}", f"idle_tap{b}", f"gate{b}", "sink", "sinkb", n,
                     ("   $ 0.5 uA per um at L 2: 8 uA a unit", "", "") if b == 5 else ("", "", "")):
        A(line)
    w = P['nc_w'] * n
    A(nfet(f"xcascode_out{b}", "out", f"cascode_out{b}", f"out_tap{b}", w, P['nc_l'], nfs(w)))
    A(nfet(f"xcascode_out{b}_on", f"cascode_out{b}", f"a{b}", "cascode_out", 1, 0.5))
    A(nfet(f"xcascode_out{b}_off", f"cascode_out{b}", f"ab{b}", "vss", 1, 0.5))
    A(nfet(f"xcascode_idle{b}", "idle_join", "cascode_n", f"idle_tap{b}", w, P['nc_l'], nfs(w)))
    A(nfet(f"xout_tap{b}_off", f"out_tap{b}", "onb", f"cascode_out{b}", 1, 0.5))
    A(nfet(f"xout_tap{b}_unused", f"out_tap{b}", f"ab{b}", "cascode_n", 1, 0.5))
    A(nfet(f"xidle_tap{b}_off", f"idle_tap{b}", "onb", "cascode_n", 1, 0.5))
    A(nfet(f"xidle_tap{b}_unused", f"idle_tap{b}", f"ab{b}", "cascode_n", 1, 0.5))
    A("")
A("* idle level")
A("* One NMOS Vgs between the mirror's diode and the idle cascodes' drains, so that at 5 V no cascode")
A("* carries more than about 2.6 V: above that, impact ionisation in the idle cascodes drew 0.6 %")
A("* more from the diode than the array sank (fast_hot).")
A(nfet("xidle_level", "mirror_in", "mirror_in", "idle_join", P['lv_w'], P['lv_l'], nfs(P['lv_w'])))
A(pfet("xidle_join_clamp", "idle_join", "on", "vdda", 1, 0.5) + "   $ off: at vdda, as the mirror's diode above it")
A("")
A("* PMOS mirror, diode side")
A("* Large and long: at code 1 it runs at 8 uA in weak inversion, where its match sets the balance.")
A("* Each side is one device of four copies; the two sides stay separate, so that they mismatch.")
A(pfet("xdiode", "diode_tap", "mirror_in", "vdda", P['mir_w'], P['mir_l'], P['mir_nf'], m=P['mir_n']))
A(pfet("xdiode_cascode", "mirror_in", "cascode_p", "diode_tap", P['pc_w'], P['pc_l'], P['pc_nf']))
A(pfet("xmirror_off", "mirror_in", "on", "vdda", 2, 0.5))
A(pfet("xdiode_tap_clamp", "diode_tap", "on", "vdda", 1, 0.5))
A("")
A("* PMOS mirror, output side, steered by its cascodes' gates")
A("* A switch under a fixed-gate cascode left the cascode's source floating just below conduction,")
A("* and at 8 uA the step back to conduction took 0.25 pC from each anodic phase. Here the anodic and")
A("* the dummy cascode share the mirror's drain, which never moves.")
A(pfet("xmirror", "mirror_tap", "mirror_in", "vdda", P['mir_w'], P['mir_l'], P['mir_nf'], m=P['mir_n']))
A(pfet("xanodic_cascode", "out", "steer_anodic", "mirror_tap", P['pc_w'], P['pc_l'], P['pc_nf']))
A(pfet("xdummy_cascode", "dummy_drain", "steer_dummy", "mirror_tap", P['pc_w'], P['pc_l'], P['pc_nf']))
A(pfet("xmirror_tap_clamp", "mirror_tap", "on", "vdda", 1, 0.5) + "   $ the diode side's twin")
A("")
A("* dummy's drain at OUT's level")
A("* At 8 uA the cascodes' Vsg depends on their drain voltage (DIBL at L 0.5): with the dummy draining")
A("* to vss, mirror_tap stepped 29 mV up at each swap to the anodic cascode, and the charge of the")
A("* mirror's large drain took 0.07 pC from every anodic phase. An NMOS follower of OUT and a PMOS")
A("* follower of that put the dummy's drain within a few hundred mV of OUT at any code.")
A(pfet("xdummy_level_supply", "dummy_level_top", "onb", "vdda", 2, 0.5))
A(nfet("xdummy_level_shift", "dummy_level_top", "out", "dummy_level", 4, 1) + "   $ one NMOS Vgs below OUT; gate only on OUT")
A(nfet("xdummy_level_switch", "dummy_level", "on", "dummy_level_sink", 2, 0.5))
A(nfet("xdummy_level_sink", "dummy_level_sink", "nb", "vss", 2, 2) + "   $ 2 uA")
A(pfet("xdummy_follower", "vss", "dummy_level", "dummy_drain", P['df_w'], P['df_l'], P['df_nf']) + "   $ one PMOS Vsg above dummy_level at up to 504 uA")
A(pfet("xdummy_keep", "dummy_drain", "pb", "dummy_level_top", 1, 8) + "   $ about 0.1 uA: holds the drain at code 0, with no current in the mirror")
A(nfet("xdummy_level_top_clamp", "dummy_level_top", "onb", "vss", 1, 0.5) + "   $ off: all three at vss")
A(nfet("xdummy_level_clamp", "dummy_level", "onb", "vss", 1, 0.5))
A(nfet("xdummy_drain_clamp", "dummy_drain", "onb", "vss", 1, 0.5))
A("")
A("* PMOS steering lines: cascode bias or vdda")
A(pfet("xanodic_pass_p", "steer_anodic", "sourceb", "cascode_p", P['sd_w'], 0.5))
A(nfet("xanodic_pass_n", "steer_anodic", "source", "cascode_p", P['sd_w'], 0.5))
A(pfet("xanodic_off", "steer_anodic", "source", "vdda", P['sd_w'], 0.5))
A(pfet("xdummy_pass_p", "steer_dummy", "source", "cascode_p", P['sd_w'], 0.5))
A(nfet("xdummy_pass_n", "steer_dummy", "sourceb", "cascode_p", P['sd_w'], 0.5))
A(pfet("xdummy_off", "steer_dummy", "sourceb", "vdda", P['sd_w'], 0.5))
for k in range(1, P['hold_n'] + 1):
    A(f"xcascode_p_hold{k} cascode_p vdda sky130_fd_pr__cap_mim_m3_1 w=30 l=30" + ("   $ takes the anodic gate's charge at each swap" if k == 1 else ""))
A("")
A("* estimated wire load")
A("* A unit's tap carries 2 fF.")
for net, c in (("reference", "50f"), ("reference_sink_tap", "10f"), ("gate5", "40f"), ("gate4", "20f"), ("gate3", "10f"), ("gate2", "5f"), ("gate1", "3f"), ("gate0", "2f"),
               ("sink_tap5", "64f"), ("sink_tap4", "32f"), ("sink_tap3", "16f"), ("sink_tap2", "8f"), ("sink_tap1", "4f"), ("sink_tap0", "2f"),
               ("out_tap5", "20f"), ("idle_tap5", "20f"), ("mirror_in", "60f"), ("diode_tap", "20f"), ("mirror_tap", "20f"),
               ("idle_join", "20f"), ("steer_anodic", "10f"), ("steer_dummy", "10f"), ("cascode_n", "20f"), ("cascode_out", "20f"), ("cascode_p", "20f"), ("feed", "5f"), ("feed_bias", "5f")):
    A(f"cw_{net} {net} vss {c}")
A(".ends stim_dac")
open(sys.stdout.fileno(), "w").write("\n".join(L) + "\n")
