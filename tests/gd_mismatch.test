# Group switch, array sizes and figures of the cascade's group-delay mismatch study

set gd_cases [file join $harness::root tests cases gd_mismatch]

proc gd_python {code} {
    set setup "import sys; sys.path.insert(0, '[file join $harness::root study]'); import gd_mismatch as g\n"
    set setup "${setup}cases = '$::gd_cases'\ntext = open(cases + '/cells.spice').read()\n"
    return [string trim [exec python3 -c $setup$code 2>@1]]
}

# Mismatch on in one group: integrator 1 keeps the kit's devices, integrator 2 and the capacitors
# take the quiet copies, which are appended once each
check gd.only.one {gd_python {
out = g.only(text, [("xlow.xi1", "QEA?")])
lines = out.split("\n")
print([line.split()[0] for line in lines if "_quiet " in line and line.startswith("X")])
}} {['XCL1P[1]', 'XCL1P[0]', 'XQEAP[1]', 'XQEAP[0]']}
check gd.only.owner {gd_python {
out = g.only(text, [("xlow.xi1", "QEA?")])
import mismatch
lines = out.split("\n")
first, last = mismatch.block(lines, "integrator__xlow_xi2")
second, end = mismatch.block(lines, "integrator__xlow_xi1")
print(all("npn13G2_quiet" in line for line in lines[first + 1:last]),
      any("_quiet" in line for line in lines[second + 1:end]))
}} {True False}
check gd.only.top {gd_python {
out = g.only(text, [("", "CL??")])
print(sum(line.startswith("X") and "_quiet " in line for line in out.split("\n")))
}} 4
check gd.only.none {gd_python {
out = g.only(text, [])
print(sum(line.startswith("X") and "_quiet " in line for line in out.split("\n")),
      sorted(line.split()[1] for line in out.split("\n") if line.startswith(".subckt") and "_quiet" in line))
}} {6 ['cap_cmim_quiet', 'npn13G2_quiet', 'sg13_hv_nmos_quiet', 'sg13_hv_pmos_quiet']}
check_error gd.only.unknown {gd_python {g.only(text, [("xlow.xi3", "QEA?")])}} "*the filter has no device array xlow.xi3/XQEA?*"
check_error gd.only.switched {gd_python {g.only(open(cases + '/switched.spice').read(), [])}} "*XQEAP already sets mm_ok*"
check_error gd.only.resistor {gd_python {g.only(open(cases + '/resistor.spice').read(), [])}} "*XCL1P: no mismatch switch known*"

# Quiet copies: every draw kept and multiplied by zero, the kit's include made absolute
check gd.quiet.draws {gd_python {
out = g.quiet_models()
print(out.count(" + 0*(agauss("), "mm_ok != 1" in out, ".include /" in out)
}} {50 False True}
check_error gd.quiet.form {gd_python {g.quiet_models(g.Path(cases) / "models")}} "*the draws of npn13G2 are not in the expected form*"
check_error gd.quiet.missing {gd_python {g.quiet_models(g.Path(cases) / "absent")}} "*sg13g2_hbt_mod_mismatch.lib: No such file or directory*"

# Array counts and capacitor units
check gd.resize {gd_python {
out = g.resized(text, [g.parse_change("integrator/QEA*=4")])
print(sum(line.startswith("XQEAP[") for line in out.split("\n")))
}} 4
check_error gd.resize.missing {gd_python {g.resized(text, [("integrator", "QPA", 32)])}} "*integrator has no array XQPA*"
check_error gd.resize.garbled {gd_python {g.parse_change("integrator/QEA*=x")}} "*is not CELL/ARRAY=COUNT*"
check gd.caps {gd_python {print(g.scaled_caps(text, 4.0).split("\n")[3])}} {XCL1P[1] A VSS cap_cmim w=1.6e-05 l=1.6e-05 m=1}
check_error gd.caps.zero {gd_python {g.scaled_caps(text, 0)}} "*capacitor scale 0 is not positive*"

# Sample lists
check gd.samples {gd_python {print(g.samples_arg("6,8-9"))}} {[6, 8, 9]}
check_error gd.samples.zero {gd_python {g.samples_arg("0,1")}} "*samples are numbered from 1*"
check_error gd.samples.garbled {gd_python {g.samples_arg("6,x")}} "*'x' is not a sample number or range*"

# Figures printed by the ac bench and the fit
check gd.figures {gd_python {print(g.figures(open(cases + '/run_log.txt').read(), 'run.log')['gd_error_pct'])}} 2.011315
check_error gd.figures.garbled {gd_python {g.figures(open(cases + '/garbled_log.txt').read(), 'garbled.log')}} "*gd_error_pct = 2.O113150000e+00 is not a number*"
check_error gd.figures.twice {gd_python {g.figures(open(cases + '/twice_log.txt').read(), 'twice.log')}} "*gd_error_pct printed 2 times, expected once*"
check_error gd.figures.nan {gd_python {g.figures(open(cases + '/nan_log.txt').read(), 'nan.log')}} "*fc_mhz = nan is not finite*"
check_error gd.figures.short {gd_python {g.figures(open(cases + '/short_log.txt').read(), 'short.log')}} "*gd_dc_ns printed 0 times*"
check_error gd.fit.short {gd_python {g.fitted(open(cases + '/fit_short.txt').read(), 'fit')}} "*the fit printed no high_q*"
check_error gd.runs.missing {gd_python {g.sample_folder(cases + '/absent', 6)}} "*tt_sample_6/run.sp is missing*"

# Worst and least sample, either order, and the counts just past 4% and 5%
check gd.spread.first {gd_python {print(g.spread({6: {"gd_error_pct": 5.001}, 8: {"gd_error_pct": 4.0}}))}} \
    {worst of 2: 5.001% at sample 6, least 4.000% at sample 8, 1 over 5%, 1 over 4%}
check gd.spread.last {gd_python {print(g.spread({8: {"gd_error_pct": 4.0}, 6: {"gd_error_pct": 5.001}}))}} \
    {worst of 2: 5.001% at sample 6, least 4.000% at sample 8, 1 over 5%, 1 over 4%}
check gd.spread.limits {gd_python {print(g.spread({1: {"gd_error_pct": 5.0}, 2: {"gd_error_pct": 4.001}}))}} \
    {worst of 2: 5.000% at sample 1, least 4.001% at sample 2, 0 over 5%, 2 over 4%}
check_error gd.spread.empty {gd_python {g.spread({})}} "*no samples*"

# Scaled spread: members take the scaled copies, the rest keeps the kit's devices
check gd.scaled.members {gd_python {
out = g.scaled(text, [([("xlow.xi1", "QEA?")], 0.5)])
print([line.split()[0] for line in out.split("\n") if "_scaled0 " in line and line.startswith("X")],
      "_quiet" in out, out.count(" + 0.5*(agauss("))
}} {['XQEAP[1]', 'XQEAP[0]'] False 50}
check_error gd.scaled.negative {gd_python {g.scaled(text, [([("", "CL??")], -1)])}} "*spread factor -1 is negative*"
check gd.scaled.first {gd_python {
out = g.scaled(text, [([("xlow.xi1", "QEA?")], 0.5), ([("*", "*"), ("", "*")], 0.25)])
lines = [line for line in out.split("\n") if line.startswith("X")]
print(sum("_scaled0 " in line for line in lines), sum("_scaled1 " in line for line in lines))
}} {2 4}
check_error gd.scaled.last {gd_python {g.scaled(text, [([("*", "*"), ("", "*")], 0.25), ([("xlow.xi1", "QEA?")], 0.5)])}} \
    "*scale 2 holds no device, an earlier one takes them all*"

# Shifts of two groups add up on the nominal fit
check gd.added {gd_python {
nominal = {"pole_f0_mhz": 8.0, "low_f0_mhz": 11.0, "low_q": 0.7, "fc_mhz": 10.0}
one = dict(nominal, low_q=0.72, fc_mhz=10.1)
two = dict(nominal, low_q=0.69, pole_f0_mhz=8.2)
total = g.added_up(nominal, [one, two])
print(f"{total['low_q']:.3f} {total['pole_f0_mhz']:.1f} {total['fc_mhz']:.1f} {total['gd_error_pct']}")
}} {0.710 8.2 10.1 nan}
