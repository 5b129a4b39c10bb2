# ============================================================================
# sar_comp.tcl  writes the StrongARM comparator schematic
# ============================================================================

source [file join [file dirname [info script]] schgen.tcl]

schgen::begin sar_comp xschem/sar_comp.tcl {
    {inout vdd} {inout vss} {in inp} {in inn} {in clk} {in comp_en} {out comp_out}
}

# ----------------------------------------------------------------------------
# Clock gating
# ----------------------------------------------------------------------------

# comp_en changes only while clk is high, when clk_n holds reset high, so
# reset cannot glitch.
schgen::group "clock gating"
schgen::inverter clock_inverter clk clk_n vdd vss 0.42 0.84 "first stage on clk"
schgen::inverter enable_inverter comp_en enable_n vdd vss 0.42 0.84 "first stage on comp_en"
schgen::inverter enable_buffer enable_n enable vdd vss 0.42 0.84 "restores polarity"
schgen::nand2 reset_gate clk_n enable reset vdd vss 0.84 0.84 "drives both tail devices and four resets"

# ----------------------------------------------------------------------------
# StrongARM
# ----------------------------------------------------------------------------

# The input pair has a short channel because pfet_01v8 at L = 1 um has a
# threshold near 1 V at ss and -40 C, which leaves about 0.1 uA in a 5.6 um
# device at the 0.6 V common mode and 1.62 V. At L = 0.25 um and W = 32 um
# each device carries about 9 uA there.
#
# The tail is pulled to ground in reset, so that the pair is fully off in
# every high phase. A floating tail settles towards the lower input plus a
# threshold, and the gate charge that it leaves on the floating top plates
# then depends on the inputs and on the last evaluation.
schgen::group "input pair and tail"
schgen::pfet tail_switch 0.84 0.15 1 tail reset vdd vdd "slows the tail edge against the bottom-plate switches, 7.8 ns at ss_1v62_m40"
schgen::nfet tail_clear 0.42 0.15 1 tail reset vss vss "minimum, clears the tail well within reset"
schgen::pfet input_p 32 0.25 8 side_n inp tail vdd "WL 8 um2 for offset, L 0.25 for ss current"
schgen::pfet input_n 32 0.25 8 side_p inn tail vdd "WL 8 um2 for offset, L 0.25 for ss current"

# The tail lifts both top plates by 10 to 20 mV as the pair turns on, and
# the array turns part of that into a differential step that depends on
# the capacitor state (vref plates sit behind a PMOS and the 4 pF
# decoupling, ground plates behind an NMOS). A slow inverter on the tail
# pulls each top plate back down through its own MIM as the tail rises, so
# the common-mode charge left on the plates while the decision forms stays
# near zero.
schgen::group "kick cancellation"
schgen::pfet cancel_inverterp 0.42 0.15 1 cancel tail vdd vdd "minimum, the cancel node rises in reset"
schgen::nfet cancel_invertern 0.42 0.5 1 cancel tail vss vss "long, the cancel edge follows the tail ramp"
schgen::mim cancel_p 1.5 1.5 1 inp cancel "5.4 fF, about the tail charge on each gate at tt"
schgen::mim cancel_n 1.5 1.5 1 inn cancel "5.4 fF, about the tail charge on each gate at tt"

schgen::group "regenerative latch"
schgen::pfet latch_pp 1.0 0.15 1 out_p out_n side_p vdd "small, light output load"
schgen::pfet latch_pn 1.0 0.15 1 out_n out_p side_n vdd "small, light output load"
schgen::nfet latch_np 1.0 0.15 1 out_p out_n vss vss "small, light output load"
schgen::nfet latch_nn 1.0 0.15 1 out_n out_p vss vss "small, light output load"

schgen::group "reset"
schgen::nfet reset_out_p 0.42 0.15 1 out_p reset vss vss "minimum, outputs reset low"
schgen::nfet reset_out_n 0.42 0.15 1 out_n reset vss vss "minimum, outputs reset low"
schgen::nfet reset_side_p 0.42 0.15 1 side_p reset vss vss "minimum, clears integration node"
schgen::nfet reset_side_n 0.42 0.15 1 side_n reset vss vss "minimum, clears integration node"

# ----------------------------------------------------------------------------
# SR latch
# ----------------------------------------------------------------------------

# The inverters trip near vdd/2, well above the common-mode rise of out_p and
# out_n before regeneration, so the latch never sees both inputs asserted.
schgen::group "SR latch"
schgen::inverter set_inverter out_p set_n vdd vss 0.42 0.84 "equal load on both outputs"
schgen::inverter clear_inverter out_n clear_n vdd vss 0.42 0.84 "equal load on both outputs"
schgen::nand2 latch_set set_n state_n state vdd vss 0.42 0.84 "minimum"
schgen::nand2 latch_clear clear_n state state_n vdd vss 0.42 0.84 "minimum"
schgen::inverter output_buffer state_n comp_out vdd vss 0.84 1.68 "drives 5 fF and the bridge"

schgen::finish xschem/sar_comp.sch
