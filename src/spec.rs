//! Every bound and tolerance riage's checks enforce, in one place, and one
//! small pure function per gate. The tests (tests/spine.rs and friends) use
//! these functions, never their own copies, so a gate cannot drift from its
//! unit tests; tests/spec.rs compares every constant here with the value the
//! brief or the issue states, written out literally, so a bound changes only
//! by changing that test (with a measured physical reason).
//!
//! Fractions are 0..1 (0.10 is 10 %); times are seconds; voltages volts.

/// Which netlist a characterisation ran on, for the bound against the kit.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Netlist {
    /// Extracted from layout with parasitics (Magic, `cthresh 0`).
    Extracted,
    /// A plain schematic netlist without parasitics.
    Plain,
}

/// Fresh tables vs the kit's, median |ours/kit - 1| per cell, arc and table,
/// on netlists extracted from layout. The brief: "10 % median vs kit for
/// extracted netlists".
pub const KIT_MEDIAN_EXTRACTED: f64 = 0.10;

/// The same for plain (schematic) netlists. The brief: "25 % for plain ones".
pub const KIT_MEDIAN_PLAIN: f64 = 0.25;

/// Aged tables vs a direct `ngspice -b` run at unseen points: relative part
/// of "worst max(5 %, 2 ps)".
pub const DIRECT_REL: f64 = 0.05;

/// Absolute part (s) of "worst max(5 %, 2 ps)".
pub const DIRECT_ABS_S: f64 = 2e-12;

/// OpenSTA's arrival over a whole timed path vs an ngspice transient of the
/// same extracted cells: "10 % over whole timed paths".
pub const PATH_REL: f64 = 0.10;

/// BTI signature at the longest stress time: the median rising-output delay
/// shift of single-stage cells (aged/fresh - 1) is at least this ...
pub const BTI_RISE_MIN: f64 = 0.02;

/// ... and the median falling-output delay shift is at most this in size.
pub const BTI_FALL_MAX: f64 = 0.01;

/// The input source's measured 20-80 % slew must equal the asked one within
/// this fraction of it ...
pub const SOURCE_SLEW_REL: f64 = 1e-3;

/// ... plus this much (s): the crossing times of a sampled ramp are
/// interpolated between time points of at least 0.25 ps.
pub const SOURCE_SLEW_ABS_S: f64 = 0.05e-12;

/// An output has settled when it is within this fraction of the supply of
/// its rail (before the next input edge and at the end of a run).
pub const SETTLE_FRAC_VDD: f64 = 0.005;

/// OpenSTA's delay of one arc at a point inside the grid vs riage's own
/// interpolation of the same table: both read the same numbers, so they
/// differ only by the written digits and floating point.
pub const STA_TABLE_REL: f64 = 1e-3;

/// The in-session point and a direct `ngspice -b` run of the same arc,
/// slew, load and offset agree within this (fraction): the same netlist and
/// models, two simulations and two measurements of one point.
pub const SESSION_DIRECT_REL: f64 = 0.005;

/// A device's threshold shift (V) computed in the session and in the direct
/// run of a drive-case point, each from its own measured stage slews, agree
/// within this fraction. Why this value: the stage slews are transitions of
/// the same kind the [`SESSION_DIRECT_REL`] gate (0.5 %) holds for the
/// output (the output stage's slews are the output transitions), the BTI
/// part is the same number on both sides, and the HCI part goes as
/// `s^n_hci`: a slew 0.5 % apart moves it by 1.005^0.63 - 1 = 0.3147 %
/// (n_hci = 0.63, the default), and the whole shift by no more. 0.32 % is
/// that, rounded up. Measured (tests/drive.rs: inv_1 and buf_8, 20 ps with
/// 2 fF / 5 fF and 1 ns / 1.5 ns with 150 fF / 1 pF, 48 device shifts):
/// worst 2.0e-7, the seven digits ngspice prints for a `.meas` result.
pub const SHIFT_SESSION_DIRECT_REL: f64 = 0.0032;

/// At one point with a 50 mV shift on one device type, the edge that type
/// does not drive moves by at most this (fraction) in the direct runs.
pub const OTHER_EDGE_POINT_MAX: f64 = 0.005;

/// Input pin capacitance written (`capacitance`, `rise_capacitance`,
/// `fall_capacitance`) vs the independent slow-ramp `ngspice -b`
/// measurement ([`crate::check::pincap`]), relative. Measured over inv_1 A,
/// nand2_4 A and B and buf_8 A, fresh and at three BTI offsets: every pin
/// and edge within 0.07 % except nand2_4 B's falling edge, -0.21 % to
/// -0.22 %. That one is physical: with A high, B's falling edge leaves the
/// NMOS stack node floating, recharged through A's device ever more slowly
/// (1.10 V 0.8 ns after the start of the session's 0.2 ns fall, 1.14 V at the end of the
/// 20 ns ramp, 1.41 V at DC), and the charge it pulls back through B's
/// gate grows with the time it is given. 0.5 % holds that effect with room
/// for the grid's middle slew and load to move, and stays below the wrong
/// values it must catch (a factor of 2; nand2_4 B rise/fall swapped, 1.5 %
/// apart; nand2_4 B's values written on A, 0.95 % apart on the rising edge).
pub const PINCAP_REL: f64 = 0.005;

/// Three-state enable measurement: the weak pull (ohm) from the output to
/// the rail opposite the one the cell is about to drive, so that the
/// disabled output starts from that rail at the DC operating point and its
/// enable transition is rail to rail like any output's. riage's own choice
/// (README, "Three-state cells"), shared by the session and the direct
/// check: 1 Mohm draws at most 1.8 uA against the milliamperes of an
/// enabled sky130_fd_sc_hd driver, and moves the driven level by about a
/// thousandth of the supply.
pub const R_PULL_OHM: f64 = 1e6;

/// Three-state disable measurement, output capacitance and high-impedance
/// check: the resistor (ohm) between the output and the ideal source that
/// holds it; riage's own choice (README, "Three-state cells"): at the
/// milliampere currents of a driving output it drops millivolts.
pub const R_HOLD_OHM_TRISTATE: f64 = 1.0;

/// Three-state disable delay: it ends when the magnitude of the current
/// through the hold source has fallen to this fraction of its value before
/// the disable edge: the driver no longer holds the output. riage's own
/// choice (README, "Three-state cells"); the Liberty reference defines the
/// arc's edges (`0Z`, `1Z`), not the criterion.
pub const DISABLE_CURRENT_FRACTION: f64 = 0.1;

/// Three-state disable measurement: the current (A, magnitude) through the
/// hold source before the disable edge must be at least this, so that the
/// delay is a driving output letting go and not leakage crossing a
/// threshold: a sky130_fd_sc_hd driver held at half the supply through
/// [`R_HOLD_OHM_TRISTATE`] gives a tenth of a milliampere and more
/// (measured on ebufn_4: 0.21 and 0.64 mA), an off output picoamperes to
/// nanoamperes.
pub const DISABLE_I0_MIN_A: f64 = 1e-5;

/// Three-state enable run: the enable input's charge on its second edge
/// (the disable edge, after which the output floats and drains through the
/// pull of [`R_PULL_OHM`]) is taken over that edge and this much time (s)
/// after it. Past it the floating output's slow drain (a 1 Mohm pull into
/// some 10 fF: tens of nanoseconds) couples 20-27 nA back into the pin
/// (measured on ebufn_4's TE_B, 0.38 fF of coupling), which no window of
/// one length would settle: 0.5 ns holds the edge's own charge (the TE_B
/// inverter and the output stage settle within 0.15 ns) and 0.2 % of the
/// drain at most. The session and the direct check take the same window.
pub const TRISTATE_CHARGE_TAIL_S: f64 = 0.5e-9;

/// A three-state output's own capacitance (high impedance) is measured
/// with full-swing ramps of this length (s) through the hold resistor, the
/// charge taken over each ramp: the quasi-static capacitance another
/// driver of the bus charges. Slow, because part of it is internal nodes
/// reached through transistors that a fast ramp turns off before the
/// nodes follow (measured on ebufn_4's Z: 9.04 fF falling with a 0.2 ns
/// ramp and a 2 ns hold, 9.24 fF with 20 ns ramps). The same length as the
/// independent input pin-capacitance runs (`check::pincap::PINCAP_RAMP_S`).
pub const OUTPUT_CAP_RAMP_S: f64 = 20e-9;

/// High-impedance check: the largest current (A, magnitude) through the
/// source holding a three-state output at half the supply (through
/// [`R_HOLD_OHM_TRISTATE`]) in the steady part of each data state. A truly
/// high-impedance output leaks picoamperes to nanoamperes (measured on
/// ebufn_4 with TE_B high: 7.4 pA and 5.8 nA), a driven one draws tenths
/// of a milliampere and more (0.21 and 0.64 mA with TE_B low).
pub const HIGHZ_CURRENT_MAX_A: f64 = 1e-6;

/// A number riage wrote (ten significant digits) and read back vs the value
/// it was written from (`max_capacitance` vs the largest load, `area` vs the
/// placement box): relative, the rounding of ten digits (5e-10) and floating
/// point.
pub const WRITTEN_REL: f64 = 1e-9;

/// A derate of the report (aged / fresh of riage's own results, f64) vs
/// the same ratio recomputed from the two Liberty files, each value written
/// with ten significant digits: two roundings of [`WRITTEN_REL`] each.
pub const DERATE_READBACK_REL: f64 = 2e-9;

/// Parallel efficiency T1 / (N TN) of the default job at 8 workers
/// (`scripts/bench.sh`, not a test: wall times are the machine's). Issue 5:
/// "Goal: >= 85 % parallel efficiency at 8 workers".
pub const PARALLEL_EFFICIENCY_GOAL: f64 = 0.85;

/// The whole of `.ci/run` on a clean clone with 2 cores: "must pass within
/// 60 minutes on 2 cores" (CI itself allows 120).
pub const CI_MINUTES: u64 = 60;

/// The kit bound for a netlist kind.
pub fn kit_median_bound(netlist: Netlist) -> f64 {
    match netlist {
        Netlist::Extracted => KIT_MEDIAN_EXTRACTED,
        Netlist::Plain => KIT_MEDIAN_PLAIN,
    }
}

/// Fresh vs kit: the median relative error `median` (fraction, either sign)
/// is within the bound for `netlist`.
pub fn kit_median_ok(median: f64, netlist: Netlist) -> bool {
    median.abs() <= kit_median_bound(netlist)
}

/// Aged table vs direct run at one point: within 2 ps (`abs_s`, seconds,
/// either sign) whatever the percentage, or within 5 % (`rel`, fraction).
pub fn direct_ok(rel: f64, abs_s: f64) -> bool {
    abs_s.abs() <= DIRECT_ABS_S || rel.abs() <= DIRECT_REL
}

/// The figure reported per arc and table for [`direct_ok`]: |rel| where the
/// point is more than 2 ps off, else 0 (so the worst of these over the
/// points is within [`DIRECT_REL`] exactly when every point passes).
pub fn direct_excess(rel: f64, abs_s: f64) -> f64 {
    if abs_s.abs() <= DIRECT_ABS_S {
        0.0
    } else {
        rel.abs()
    }
}

/// Timed path: OpenSTA vs ngspice, relative error `rel` (either sign).
pub fn path_ok(rel: f64) -> bool {
    rel.abs() <= PATH_REL
}

/// BTI signature, rising output: the median delay shift `shift`
/// (aged/fresh - 1) is a slow-down of at least [`BTI_RISE_MIN`].
pub fn bti_rise_ok(shift: f64) -> bool {
    shift >= BTI_RISE_MIN
}

/// BTI signature, falling output: the median delay shift moves by at most
/// [`BTI_FALL_MAX`] either way.
pub fn bti_fall_ok(shift: f64) -> bool {
    shift.abs() <= BTI_FALL_MAX
}

/// The source delivered the asked slew: measured `got` vs asked `want`
/// (both seconds, the lower-to-upper threshold time).
pub fn source_slew_ok(got: f64, want: f64) -> bool {
    (got - want).abs() <= SOURCE_SLEW_REL * want + SOURCE_SLEW_ABS_S
}

/// Allowed distance (V) from the rail for a settled output at supply `vdd`.
pub fn settle_tol_v(vdd: f64) -> f64 {
    SETTLE_FRAC_VDD * vdd
}

/// The output is settled: `v` (V) is within [`settle_tol_v`] of `rail` (V).
pub fn settled_ok(v: f64, rail: f64, vdd: f64) -> bool {
    (v - rail).abs() <= settle_tol_v(vdd)
}

/// OpenSTA's arc delay vs riage's own table value: relative error `rel`.
pub fn sta_table_ok(rel: f64) -> bool {
    rel.abs() <= STA_TABLE_REL
}

/// Session vs direct run at the same point: relative error `rel`.
pub fn session_direct_ok(rel: f64) -> bool {
    rel.abs() <= SESSION_DIRECT_REL
}

/// Per-device shift, session vs direct (each from its own stage slews):
/// relative difference `rel` (either sign).
pub fn shift_session_direct_ok(rel: f64) -> bool {
    rel.abs() <= SHIFT_SESSION_DIRECT_REL
}

/// One point, shift on one device type: the edge it does not drive moved
/// by `shift` (fraction, either sign), at most [`OTHER_EDGE_POINT_MAX`].
pub fn other_edge_point_ok(shift: f64) -> bool {
    shift.abs() <= OTHER_EDGE_POINT_MAX
}

/// Pin capacitance written vs the independent measurement: relative error
/// `rel` (either sign).
pub fn pincap_ok(rel: f64) -> bool {
    rel.abs() <= PINCAP_REL
}

/// Three-state disable: the current `i0` (A, either sign) through the hold
/// source before the enable edge is at least [`DISABLE_I0_MIN_A`] in size.
pub fn disable_i0_ok(i0: f64) -> bool {
    i0.abs() >= DISABLE_I0_MIN_A
}

/// High-impedance check: the current `i` (A, either sign) is at most
/// [`HIGHZ_CURRENT_MAX_A`] in size.
pub fn highz_ok(i: f64) -> bool {
    i.abs() <= HIGHZ_CURRENT_MAX_A
}

/// A value read back from our Liberty (`written`) is the number it was
/// written from (`source`, same unit) within [`WRITTEN_REL`] of `source`.
pub fn written_equal(written: f64, source: f64) -> bool {
    (written - source).abs() <= WRITTEN_REL * source.abs()
}

/// A report derate (`ours`) equals the one recomputed from the Liberty
/// files (`from_lib`) within [`DERATE_READBACK_REL`] of it.
pub fn derate_readback_ok(ours: f64, from_lib: f64) -> bool {
    (ours - from_lib).abs() <= DERATE_READBACK_REL * from_lib.abs()
}

/// The per-cell derate file on a timed path: its error against the aged
/// library (`err_file`, fraction, either sign) must be smaller than that of
/// one flat derate by the median rule on the same path (`err_flat`): the
/// error a designer accepts today is the bound the per-cell file must beat.
pub fn derate_file_ok(err_file: f64, err_flat: f64) -> bool {
    err_file.abs() < err_flat.abs()
}

/// The benchmark's efficiency `eff` (fraction) meets the goal.
pub fn parallel_efficiency_ok(eff: f64) -> bool {
    eff >= PARALLEL_EFFICIENCY_GOAL
}

/// HCI signature (issue 6; Keane et al., Section IV-B, Fig. 15(b)): a step
/// `delta` (s) of an HCI-part table from one grid
/// point to the next along slew or load may fall by no more than `noise`
/// (s), the measurement noise of the difference (measured by the test that
/// calls this: session against direct `ngspice -b` runs of the same HCI
/// part, never a set value). A fall beyond it is a miss.
pub fn hci_step_ok(delta: f64, noise: f64) -> bool {
    delta >= -noise.abs()
}

/// HCI signature on buf_8: the HCI part at the largest load (`large`, s)
/// exceeds the one at the smallest (`small`, s) by more than the noise of
/// the difference (`noise`, s).
pub fn hci_load_growth_ok(large: f64, small: f64, noise: f64) -> bool {
    large - small > noise.abs()
}

/// `.ci/run`'s wall time (s) on 2 cores is within [`CI_MINUTES`].
pub fn ci_time_ok(seconds: f64) -> bool {
    seconds <= CI_MINUTES as f64 * 60.0
}

#[cfg(test)]
mod tests {
    //! Each gate just inside and just past its limit, on each side.
    use super::*;

    #[test]
    fn kit_median_gate() {
        for n in [Netlist::Extracted, Netlist::Plain] {
            let b = kit_median_bound(n);
            assert!(kit_median_ok(b - 1e-4, n));
            assert!(kit_median_ok(-(b - 1e-4), n));
            assert!(!kit_median_ok(b + 1e-4, n));
            assert!(!kit_median_ok(-(b + 1e-4), n));
        }
        assert!(kit_median_ok(0.0999, Netlist::Extracted));
        assert!(!kit_median_ok(0.1001, Netlist::Extracted));
        assert!(!kit_median_ok(-0.1001, Netlist::Extracted));
        assert!(kit_median_ok(0.2499, Netlist::Plain));
        assert!(!kit_median_ok(0.2501, Netlist::Plain));
        assert!(!kit_median_ok(-0.2501, Netlist::Plain));
    }

    #[test]
    fn direct_gate() {
        // 5.01 % with 2.1 ps fails, 4.99 % passes, either sign.
        assert!(!direct_ok(0.0501, 2.1e-12));
        assert!(!direct_ok(-0.0501, -2.1e-12));
        assert!(direct_ok(0.0499, 2.1e-12));
        assert!(direct_ok(-0.0499, -2.1e-12));
        // 1.99 ps passes whatever the percentage.
        assert!(direct_ok(0.5, 1.99e-12));
        assert!(direct_ok(-0.5, -1.99e-12));
        // 2.01 ps at 5.01 % fails.
        assert!(!direct_ok(0.0501, 2.01e-12));
        assert!(!direct_ok(-0.0501, -2.01e-12));
        assert_eq!(direct_excess(0.5, 1.99e-12), 0.0);
        assert_eq!(direct_excess(-0.0501, -2.01e-12), 0.0501);
        assert!(direct_excess(-0.0501, 2.01e-12) > DIRECT_REL);
    }

    #[test]
    fn path_gate() {
        assert!(path_ok(0.0999) && path_ok(-0.0999));
        assert!(!path_ok(0.1001) && !path_ok(-0.1001));
    }

    #[test]
    fn bti_gates() {
        assert!(bti_rise_ok(0.0201));
        assert!(!bti_rise_ok(0.0199));
        assert!(!bti_rise_ok(-0.0201));
        assert!(bti_fall_ok(0.0099) && bti_fall_ok(-0.0099));
        assert!(!bti_fall_ok(0.0101) && !bti_fall_ok(-0.0101));
    }

    #[test]
    fn source_slew_gate() {
        let want = 100e-12;
        let lim = SOURCE_SLEW_REL * want + SOURCE_SLEW_ABS_S;
        assert!(source_slew_ok(want + 0.99 * lim, want));
        assert!(source_slew_ok(want - 0.99 * lim, want));
        assert!(!source_slew_ok(want + 1.01 * lim, want));
        assert!(!source_slew_ok(want - 1.01 * lim, want));
        // 0.1 % of 1.5 ns: 1.5 ps (+0.05 ps).
        assert!(source_slew_ok(1.5e-9 + 1.54e-12, 1.5e-9));
        assert!(!source_slew_ok(1.5e-9 - 1.56e-12, 1.5e-9));
    }

    #[test]
    fn settle_gate() {
        // 0.5 % of 1.8 V is 9 mV.
        assert!(settled_ok(1.8 - 0.00899, 1.8, 1.8));
        assert!(settled_ok(0.00899, 0.0, 1.8));
        assert!(!settled_ok(1.8 - 0.00901, 1.8, 1.8));
        assert!(!settled_ok(0.00901, 0.0, 1.8));
        assert!(!settled_ok(-0.00901, 0.0, 1.8));
        assert!(!settled_ok(1.8 + 0.00901, 1.8, 1.8));
    }

    #[test]
    fn sta_table_gate() {
        assert!(sta_table_ok(0.00099) && sta_table_ok(-0.00099));
        assert!(!sta_table_ok(0.00101) && !sta_table_ok(-0.00101));
    }

    #[test]
    fn session_direct_gate() {
        assert!(session_direct_ok(0.00499) && session_direct_ok(-0.00499));
        assert!(!session_direct_ok(0.00501) && !session_direct_ok(-0.00501));
    }

    #[test]
    fn shift_session_direct_gate() {
        assert!(shift_session_direct_ok(0.00319) && shift_session_direct_ok(-0.00319));
        assert!(!shift_session_direct_ok(0.00321) && !shift_session_direct_ok(-0.00321));
        // A 0.5 % slew difference through n = 0.63 is inside, 0.51 % past.
        assert!(shift_session_direct_ok(1.005f64.powf(0.63) - 1.0));
        assert!(!shift_session_direct_ok(1.0051f64.powf(0.63) - 1.0));
    }

    #[test]
    fn other_edge_point_gate() {
        assert!(other_edge_point_ok(0.00499) && other_edge_point_ok(-0.00499));
        assert!(!other_edge_point_ok(0.00501) && !other_edge_point_ok(-0.00501));
    }

    #[test]
    fn pincap_gate() {
        assert!(pincap_ok(0.00499) && pincap_ok(-0.00499));
        assert!(!pincap_ok(0.00501) && !pincap_ok(-0.00501));
        // A factor of 2 either way is far outside.
        assert!(!pincap_ok(1.0) && !pincap_ok(-0.5));
    }

    #[test]
    fn disable_i0_gate() {
        let m = DISABLE_I0_MIN_A;
        assert!(disable_i0_ok(m * 1.001) && disable_i0_ok(-m * 1.001));
        assert!(disable_i0_ok(m) && disable_i0_ok(-m));
        assert!(!disable_i0_ok(m * 0.999) && !disable_i0_ok(-m * 0.999));
        // A driver's hundreds of microamperes pass, leakage fails.
        assert!(disable_i0_ok(-6.4e-4) && disable_i0_ok(2.1e-4));
        assert!(!disable_i0_ok(5e-9) && !disable_i0_ok(0.0));
        assert!(!disable_i0_ok(f64::NAN));
    }

    #[test]
    fn highz_gate() {
        let m = HIGHZ_CURRENT_MAX_A;
        assert!(highz_ok(m * 0.999) && highz_ok(-m * 0.999));
        assert!(highz_ok(m) && highz_ok(-m));
        assert!(!highz_ok(m * 1.001) && !highz_ok(-m * 1.001));
        // Leakage passes, a driven output's milliamperes fail.
        assert!(highz_ok(3e-12) && highz_ok(-2e-9) && highz_ok(0.0));
        assert!(!highz_ok(6.4e-4) && !highz_ok(-2.1e-4));
        assert!(!highz_ok(f64::NAN));
    }

    #[test]
    fn written_gate() {
        let c = 0.5301e-12;
        assert!(written_equal(c * (1.0 + 0.99e-9), c));
        assert!(written_equal(c * (1.0 - 0.99e-9), c));
        assert!(!written_equal(c * (1.0 + 1.01e-9), c));
        assert!(!written_equal(c * (1.0 - 1.01e-9), c));
        // Ten significant digits round within half a unit of the last.
        let a: f64 = 3.7536;
        let w: f64 = format!("{:.9e}", a * (1.0 + 4e-11)).parse().unwrap();
        assert!(written_equal(w, a));
        // min for max, area of another cell: far outside.
        assert!(!written_equal(0.0005e-12, c));
        assert!(!written_equal(11.2608, a));
    }

    #[test]
    fn parallel_efficiency_gate() {
        assert!(parallel_efficiency_ok(0.8501) && parallel_efficiency_ok(1.0));
        assert!(!parallel_efficiency_ok(0.8499) && !parallel_efficiency_ok(0.70));
    }

    #[test]
    fn derate_readback_gate() {
        let d = 1.07;
        assert!(derate_readback_ok(d * (1.0 + 1.9e-9), d));
        assert!(derate_readback_ok(d * (1.0 - 1.9e-9), d));
        assert!(!derate_readback_ok(d * (1.0 + 2.1e-9), d));
        assert!(!derate_readback_ok(d * (1.0 - 2.1e-9), d));
    }

    #[test]
    fn derate_file_gate() {
        let flat = 0.02;
        assert!(derate_file_ok(flat - 1e-6, flat));
        assert!(derate_file_ok(-(flat - 1e-6), -flat));
        assert!(!derate_file_ok(flat + 1e-6, flat));
        assert!(!derate_file_ok(-(flat + 1e-6), flat));
        assert!(!derate_file_ok(flat, -flat));
    }

    #[test]
    fn hci_step_gate() {
        let n = 1e-15;
        assert!(hci_step_ok(1e-12, n));
        assert!(hci_step_ok(0.0, n));
        assert!(hci_step_ok(-n + 1e-18, n));
        assert!(!hci_step_ok(-n - 1e-18, n));
        assert!(!hci_step_ok(-n - 1e-18, -n));
        assert!(!hci_step_ok(-1e-18, 0.0));
    }

    #[test]
    fn hci_load_growth_gate() {
        let n = 1e-15;
        assert!(hci_load_growth_ok(2e-12 + n + 1e-18, 2e-12, n));
        assert!(!hci_load_growth_ok(2e-12 + n - 1e-18, 2e-12, n));
        assert!(!hci_load_growth_ok(2e-12, 2e-12, 0.0));
        assert!(!hci_load_growth_ok(1e-12, 2e-12, n));
    }

    #[test]
    fn ci_time_gate() {
        assert!(ci_time_ok(59.99 * 60.0));
        assert!(!ci_time_ok(60.01 * 60.0));
    }
}
