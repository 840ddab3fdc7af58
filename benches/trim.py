"""Quiescent-current trim of the undriven macro: a successive-approximation search that strobes
trim_cmp in a short transient at each step, then the cell current with the code found.

The whole search runs in one ngspice session, so every step of a mismatch sample sees the same draw.
The half step is off during the search and on afterwards, as in sar_trim.
"""

import os

import rfbench

ITRIM = 3.0e-3

# each step starts from its operating point, so cmp_clk rises after 2 ns; 20 ns gave the same codes and
# currents in four mismatch samples at tt_2v5_27c. Steps of at most 1 ns in place of 0.5 ns gave the same
# codes and currents in four samples at tt_2v5_27c and four at ss_2v3_m40c.
SETTLE = 2e-9
STROBE = 60e-9
EDGE = 0.2e-9

# the RF benches' reltol 1e-3 in place of the project's 1e-4: four mismatch samples at tt_2v5_27c gave the
# same codes and currents to four digits, in four fifths of the time. trtol 30 in place of 7, because the
# comparator compares currents that are settled at DC and the package's wires ring at every clock edge:
# six samples at each corner gave the same codes and currents in half the time (commit 10f9f37)


def strobe_source():
    """cmp_clk low while the step settles from its operating point, then high for the strobe."""
    rise = SETTLE
    fall = SETTLE + STROBE
    return f"pwl(0 0 {rise:.4g} 0 {rise + EDGE:.4g} {{dvdd}} {fall:.4g} {{dvdd}} {fall + EDGE:.4g} 0)"


# with the package's wires on the chip's supplies a strobe step now and then stops with 'timestep too small'
# in a settled stretch (at trtol 7, 4 of 40 mismatch samples at ss_2v3_m40c; at trtol 30, one step of the 120
# samples of the CI run of 6c939e3). The stopped step ran through with at most 0.2 ns per point, so a step
# that stops early is run again once with at most RETRY_STEP per point, and the bench prints how many were.
# The rerun starts after a reset: a tran that follows a stopped one without it kicked vcs by 50 mV in its
# first nanosecond and strobed the wrong decision (sample 29 at ss_2v3_m40c, note on the drain-source
# voltages outside the RF pair); after the reset its nodes held within 0.5 mV of the operating point.
RETRY_STEP = 0.2e-9


def search_control(label, threshold):
    """Control lines of one search; cmp_out high means the replica draws more than four times itrim."""
    stop = SETTLE + STROBE
    step = lambda weight: [f"tran 1n {stop:.4g}",
                           f"let reached = time[length(time) - 1]",
                           f"if reached lt {stop - EDGE:.4g}",
                           "reset",
                           f"tran 1n {stop:.4g} 0 {RETRY_STEP:.3g}",
                           "let retries = retries + 1",
                           "end",
                           f"meas tran decision_{label}_{weight} find v(cmp_out) at={stop - EDGE:.4g}"]
    keep = lambda weight: f"decision_{label}_{weight} lt {threshold:.4g}"
    return ["alterparam te = 1", *rfbench.search_lines(step, keep), f"set code_{label} = $code"]


def main():
    corner = rfbench.Corner()
    with_absent = os.environ.get("SIGNOFF_SEED", "") in ("", "1")
    deck = rfbench.harness(corner, "vsrc src 0 0", title="shapacg quiescent-current trim",
                           trim="{te*dvdd}", strobe=strobe_source(), itrim="{it}", params="te=0 it=0",
                           options=rfbench.RF_OPTIONS + " noopiter trtol=30")

    threshold = 0.5 * corner.dvdd
    control = [".control", "let retries = 0", "op", "let iq = -i(vddrf)", "set iq_untrimmed = \"$&iq\""]
    if with_absent:
        control += ["alterparam it = 0", *search_control("absent", threshold)]
    control += [f"alterparam it = {ITRIM}", *search_control("trim", threshold),
                *rfbench.apply_code("code_trim"), "alterparam hf = 1", "alterparam te = 0", "alterparam it = 0",
                "reset", "op", "let iq = -i(vddrf)", "set iq_trimmed = \"$&iq\"",
                "alterparam ad = 0", "reset", "op", "let iq = -i(vddrf)",
                "echo \"result_code = $code_trim\"", "echo \"result_untrimmed = $iq_untrimmed\"",
                "echo \"result_trimmed = $iq_trimmed\"", "echo \"result_fixed = $&iq\"", "echo \"result_retries = $&retries\""]
    if with_absent:
        control += ["echo \"result_absent = $code_absent\""]
    control += [".endc", ".end"]
    text = rfbench.run(corner, "trim", deck + "\n".join(control) + "\n")

    code = int(round(rfbench.logged_value(text, "result_code")))
    untrimmed = rfbench.logged_value(text, "result_untrimmed")
    trimmed = rfbench.logged_value(text, "result_trimmed")
    fixed = rfbench.logged_value(text, "result_fixed")
    error = 100.0 * (trimmed - rfbench.TARGET_IQ) / rfbench.TARGET_IQ
    fixed_error = 100.0 * (fixed - rfbench.TARGET_IQ) / rfbench.TARGET_IQ
    untrimmed_error = 100.0 * (untrimmed - rfbench.TARGET_IQ) / rfbench.TARGET_IQ

    rfbench.figure("code", code)
    rfbench.figure("retried_steps", int(round(rfbench.logged_value(text, "result_retries"))))
    rfbench.figure("iq_trimmed_ma", trimmed * 1e3)
    rfbench.figure("iq_error_pct", abs(error))
    rfbench.figure("iq_error_signed_pct", error)
    rfbench.figure("iq_fixed_error_pct", abs(fixed_error))
    rfbench.figure("iq_fixed_error_signed_pct", fixed_error)
    rfbench.figure("iq_untrimmed_error_pct", abs(untrimmed_error))
    rfbench.figure("iq_untrimmed_signed_pct", untrimmed_error)
    if with_absent:
        absent = int(round(rfbench.logged_value(text, "result_absent")))
        rfbench.figure("code_without_itrim", absent)
        rfbench.figure("trim_sat_without_itrim", int(absent in (0, 2**rfbench.CODE_BITS - 1)))


if __name__ == "__main__":
    main()
