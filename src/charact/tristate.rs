//! Three-state arcs in the session: enable and disable points, and the
//! three-state output's own capacitance.
//!
//! The measurement rule (README, "Three-state cells"):
//! - **Enable** (`three_state_enable`): the output carries its load and a
//!   weak pull ([`spec::R_PULL_OHM`]) to the rail opposite the level it is
//!   enabled to; the enable input starts at its disabling value, so the
//!   output starts high impedance at that rail, then the enable edge
//!   drives it rail to rail. Delay and transition as any arc's (the kit
//!   header's thresholds). Z to 1 (data inputs at their `high` state) is
//!   `cell_rise`/`rise_transition`, Z to 0 (`low`) is `cell_fall`. The
//!   enable input then returns (the disable edge) so that every internal
//!   stage makes both transitions; the output floats then and is not
//!   measured, and the input's charge on that edge is taken over the edge
//!   and [`spec::TRISTATE_CHARGE_TAIL_S`] after it.
//! - **Disable** (`three_state_disable`): the output is held at the output
//!   delay threshold by an ideal source through [`spec::R_HOLD_OHM_TRISTATE`];
//!   the enable input starts at its enabling value and makes the disable
//!   edge. The delay runs from the input threshold to the time the current
//!   the driver delivers into the held output has fallen to
//!   [`spec::DISABLE_CURRENT_FRACTION`] of its driven value: the output no
//!   longer holds its level. 0 to Z (data `low`) is `cell_rise`, 1 to Z
//!   (`high`) `cell_fall` (Liberty's `0Z` and `1Z`). The output makes no
//!   transition: both transitions are 0.
//! - **Output capacitance**: the enable input at its disabling value, the
//!   output driven through the hold resistor by slow full-swing ramps
//!   ([`spec::OUTPUT_CAP_RAMP_S`]) up and down with no load capacitor; the
//!   charge the source delivers over each ramp over the supply, in both
//!   data states, the larger per edge.
//!
//! Units: s, F, V, A, ohm.

use super::*;
use crate::cells::DataLevels;
use crate::deck::{HOLD_OPEN_OHM, hold_names};
use crate::spec;

/// The waveforms of one three-state run.
struct Run {
    t: Vec<f64>,
    vin: Vec<f64>,
    vout: Vec<f64>,
    /// Branch current of the arc input's source (A).
    iin: Vec<f64>,
    /// Branch current of the output's hold source (A).
    ihold: Vec<f64>,
    /// Each probe's waveform, in the order of the bench's probes.
    nodes: Vec<Vec<f64>>,
}

/// What one enable run measured.
struct EnableCase {
    delay: f64,
    trans: f64,
    /// Charge (C) drawn by the enable input on its rising and falling edge.
    q_rise: f64,
    q_fall: f64,
    /// The source's measured threshold slews (s, not derated), rising and
    /// falling edge.
    s_in_rise: f64,
    s_in_fall: f64,
    /// Per probe, the node's motion on the enable edge (first) and on the
    /// disable edge (second), each with its slew (s, derated); `None`: no
    /// motion in that window.
    motions: Vec<[Option<(Edge, f64)>; 2]>,
}

fn dc(v: f64) -> [f64; 7] {
    [v, v, 0.0, 1e-12, 1e-12, 1e-9, 2e-9]
}

impl Bench<'_> {
    /// The cell's three-state outputs (each with the hold fixture of
    /// [`crate::deck::CellDeck::three_state`]); a cell without any needs no
    /// call.
    pub fn set_three_state(&mut self, outputs: &[String]) {
        self.three_state = outputs.to_vec();
    }

    /// Sets the hold fixture of three-state output `output`: resistor `r`
    /// (ohm) and the pulse of its source.
    fn set_hold(
        &mut self,
        arc: &Arc,
        slew: f64,
        load: f64,
        output: &str,
        r: f64,
        pulse: &[f64],
    ) -> Result<(), CharError> {
        let (rn, vn, _) = hold_names(output);
        self.session
            .alter(&rn, r)
            .map_err(|e| self.sim_err(arc, slew, load, e))?;
        self.session
            .alter_vector(&format!("@{vn}[pulse]"), pulse)
            .map_err(|e| self.sim_err(arc, slew, load, e))
    }

    /// Opens every hold fixture (1e12 ohm to 0 V) but `except`'s.
    fn open_holds_but(
        &mut self,
        arc: &Arc,
        slew: f64,
        load: f64,
        except: &str,
    ) -> Result<(), CharError> {
        for o in self.three_state.clone() {
            if o != except {
                self.set_hold(arc, slew, load, &o, HOLD_OPEN_OHM, &dc(0.0))?;
            }
        }
        Ok(())
    }

    /// Opens every hold fixture: a combinational point sees no fixture.
    pub(super) fn open_holds(&mut self, arc: &Arc, slew: f64, load: f64) -> Result<(), CharError> {
        self.open_holds_but(arc, slew, load, "")
    }

    /// Every input but the arc's at its value in `data`, every output but
    /// the arc's at the other-output load, the arc's output at `load`. An
    /// input `data` does not name is an error.
    fn set_data(
        &mut self,
        arc: &Arc,
        data: &[(String, bool)],
        slew: f64,
        load: f64,
    ) -> Result<(), CharError> {
        for pin in self.inputs.clone() {
            if pin == arc.input {
                continue;
            }
            let high = data
                .iter()
                .find(|(p, _)| *p == pin)
                .map(|(_, v)| *v)
                .ok_or_else(|| CharError::Setup {
                    cell: self.cell.clone(),
                    what: format!(
                        "arc {} ({}): input {pin} has no value in the arc's data levels",
                        arc.label(),
                        arc.states()
                    ),
                })?;
            let v = if high { self.vdd } else { 0.0 };
            self.session
                .alter_vector(&format!("@{}[pulse]", source_name(&pin)), &dc(v))
                .map_err(|e| self.sim_err(arc, slew, load, e))?;
        }
        for o in self.outputs.clone() {
            if o != arc.output {
                self.session
                    .alter(&load_name(&o), self.other_load)
                    .map_err(|e| self.sim_err(arc, slew, load, e))?;
            }
        }
        self.session
            .alter(&load_name(&arc.output), load)
            .map_err(|e| self.sim_err(arc, slew, load, e))
    }

    /// One transient with the arc input's pulse `pulse` (the deck's pulse
    /// form: v1, v2, td, tr, tf, pw, per); returns the waveforms.
    fn run(
        &mut self,
        arc: &Arc,
        slew: f64,
        load: f64,
        pulse: &[f64; 7],
        tmax: f64,
        tstop: f64,
    ) -> Result<Run, CharError> {
        self.session
            .alter_vector(&format!("@{}[pulse]", source_name(&arc.input)), pulse)
            .map_err(|e| self.sim_err(arc, slew, load, e))?;
        let src = format!("{}#branch", source_name(&arc.input));
        let (_, hold, _) = hold_names(&arc.output);
        let hold = format!("{hold}#branch");
        let vin = arc.input.to_ascii_lowercase();
        let vout = arc.output.to_ascii_lowercase();
        let mut names: Vec<&str> = vec![&vin, &vout, &src, &hold];
        for p in &self.probes {
            if !names.contains(&p.vector.as_str()) {
                names.push(&p.vector);
            }
        }
        let w = self
            .session
            .tran(tmax, tstop, tmax, &names)
            .map_err(|e| self.sim_err(arc, slew, load, e))?;
        let get = |n: &str| w.get(n).map(|s| s.to_vec());
        let err = |e| self.sim_err(arc, slew, load, e);
        let mut nodes = Vec::with_capacity(self.probes.len());
        for p in &self.probes {
            nodes.push(get(&p.vector).map_err(err)?);
        }
        Ok(Run {
            t: w.time.clone(),
            vin: get(&vin).map_err(err)?,
            vout: get(&vout).map_err(err)?,
            iin: get(&src).map_err(err)?,
            ihold: get(&hold).map_err(err)?,
            nodes,
        })
    }

    /// The arc input's first edge (`edge`) in run `r`: the time (s) it
    /// crosses its input threshold and its threshold slew (s, not derated).
    fn first_edge(
        &self,
        arc: &Arc,
        slew: f64,
        load: f64,
        r: &Run,
        edge: Edge,
    ) -> Result<(f64, f64), CharError> {
        let (lv, vdd) = (self.levels, self.vdd);
        let vin = arc.input.to_ascii_lowercase();
        let rise = edge == Edge::Rise;
        let m = |x: Result<f64, MeasureError>| x.map_err(|e| self.meas_err(arc, slew, load, e));
        let t_in = m(measure::crossing(
            &vin,
            &r.t,
            &r.vin,
            lv.input(rise) * vdd,
            edge,
            0.0,
        ))?;
        let s_in = m(measure::slew_time(
            &vin,
            &r.t,
            &r.vin,
            vdd,
            lv.slew(rise),
            edge,
            0.0,
        ))?;
        Ok((t_in, s_in))
    }

    /// Checks the source's measured threshold slew `got` (s) on `edge`
    /// against the asked `slew` (s).
    fn check_source(
        &self,
        arc: &Arc,
        slew: f64,
        load: f64,
        got: f64,
        edge: Edge,
    ) -> Result<(), CharError> {
        let want = slew * self.levels.slew_derate;
        if spec::source_slew_ok(got, want) {
            Ok(())
        } else {
            Err(self.meas_err(
                arc,
                slew,
                load,
                MeasureError::SourceSlew {
                    edge: edge.word(),
                    wanted: want,
                    got,
                },
            ))
        }
    }

    /// Sets up one three-state run: the data inputs at `data`, the loads,
    /// the arc output's hold fixture at resistor `r` (ohm) to a source at
    /// `v` (V), every other hold open. Returns the arc input's own edge
    /// (rising for a positive_unate arc) and its levels (V) before and
    /// after that edge.
    fn fixture(
        &mut self,
        arc: &Arc,
        data: &[(String, bool)],
        slew: f64,
        load: f64,
        r: f64,
        v: f64,
    ) -> Result<(Edge, f64, f64), CharError> {
        self.set_data(arc, data, slew, load)?;
        self.open_holds_but(arc, slew, load, &arc.output)?;
        self.set_hold(arc, slew, load, &arc.output.clone(), r, &dc(v))?;
        Ok(if arc.sense == Sense::PositiveUnate {
            (Edge::Rise, 0.0, self.vdd)
        } else {
            (Edge::Fall, self.vdd, 0.0)
        })
    }

    /// A `three_state_enable` point at input slew `slew` (s) and load
    /// `load` (F): two runs, the output enabled to 1 (data `high`) and to 0
    /// (`low`) (see the module's rule). The point holds `cell_rise`,
    /// `rise_transition` (to 1) and `cell_fall`, `fall_transition` (to 0)
    /// as [`Point`] says; the charges and source slews are the input's own
    /// edges in the run to 1; each stage's slews come from both runs.
    pub(super) fn enable_point(
        &mut self,
        arc: &Arc,
        levels: &DataLevels,
        slew: f64,
        load: f64,
    ) -> Result<Point, CharError> {
        let high = self.enable_case(arc, &levels.high, true, slew, load)?;
        let low = self.enable_case(arc, &levels.low, false, slew, load)?;
        // The enable input's rising edge is the first (enable) edge when
        // the arc enables on a rising input.
        let rising_first = arc.sense == Sense::PositiveUnate;
        let mut stages = Vec::with_capacity(self.probes.len());
        for (k, p) in self.probes.iter().enumerate() {
            let all: Vec<(usize, Edge, f64)> = [&high, &low]
                .iter()
                .flat_map(|c| {
                    c.motions[k]
                        .iter()
                        .enumerate()
                        .filter_map(|(w, m)| m.map(|(e, s)| (w, e, s)))
                })
                .collect();
            if all.is_empty() {
                stages.push(StageSlew {
                    node: p.node.clone(),
                    edge_on_input_rise: None,
                    rise: 0.0,
                    fall: 0.0,
                });
                continue;
            }
            let slew_of = |e: Edge| {
                all.iter()
                    .find(|(_, x, _)| *x == e)
                    .map(|(_, _, s)| *s)
                    .ok_or_else(|| {
                        self.stage_err(
                            arc,
                            slew,
                            load,
                            &p.node,
                            MeasureError::NoCrossing {
                                signal: p.vector.clone(),
                                edge: e.word(),
                                level: 0.5 * self.vdd,
                                after: 0.0,
                            },
                        )
                    })
            };
            let (rise, fall) = (slew_of(Edge::Rise)?, slew_of(Edge::Fall)?);
            // Its motion on the input's rising edge: seen there, or the
            // opposite of its motion on the falling edge.
            let (w, e, _) = all[0];
            let on_rise = if (w == 0) == rising_first {
                e
            } else {
                e.flip()
            };
            stages.push(StageSlew {
                node: p.node.clone(),
                edge_on_input_rise: Some(on_rise),
                rise,
                fall,
            });
        }
        Ok(Point {
            delay_in_rise: high.delay,
            trans_in_rise: high.trans,
            delay_in_fall: low.delay,
            trans_in_fall: low.trans,
            q_in_rise: high.q_rise,
            q_in_fall: high.q_fall,
            slew_in_rise: high.s_in_rise / self.levels.slew_derate,
            slew_in_fall: high.s_in_fall / self.levels.slew_derate,
            stages,
        })
    }

    /// One run of [`Bench::enable_point`]: the output enabled to 1 (`high`)
    /// or 0 with the data inputs at `data`.
    fn enable_case(
        &mut self,
        arc: &Arc,
        data: &[(String, bool)],
        high: bool,
        slew: f64,
        load: f64,
    ) -> Result<EnableCase, CharError> {
        let vdd = self.vdd;
        let lv = self.levels;
        let opposite = if high { 0.0 } else { vdd };
        // The enabling edge, then the disabling edge.
        let (en, v_off, v_on) = self.fixture(arc, data, slew, load, spec::R_PULL_OHM, opposite)?;
        let t_en = ramp(&lv, slew, en == Edge::Rise);
        let t_dis = ramp(&lv, slew, en != Edge::Rise);
        let td = 20e-12 + 0.5 * t_en;
        let out_edge = if high { Edge::Rise } else { Edge::Fall };
        let driven = vdd - opposite;
        // At least the charge window after the disable edge.
        let mut width =
            (t_en + 100e-12 + 6.0 * self.r_seen * load).max(spec::TRISTATE_CHARGE_TAIL_S);
        let mut tries = 0;
        let vout = arc.output.to_ascii_lowercase();
        let vin = arc.input.to_ascii_lowercase();
        loop {
            let t2 = td + t_en + width;
            let tstop = t2 + t_dis + width;
            let tmax = (t_en.min(t_dis) / 40.0).clamp(0.25e-12, 10e-12);
            let r = self.run(
                arc,
                slew,
                load,
                &[v_off, v_on, td, t_en, t_dis, width, 4.0 * tstop],
                tmax,
                tstop,
            )?;
            let t = &r.t;
            // High impedance at the opposite rail before the enable edge.
            measure::settled(&vout, t, &r.vout, opposite, vdd, td)
                .map_err(|e| self.meas_err(arc, slew, load, e))?;
            // Each probe rests at a rail before the edge.
            let mut starts = Vec::with_capacity(r.nodes.len());
            for (p, v) in self.probes.iter().zip(&r.nodes) {
                let start = if measure::value_at(t, v, td) > 0.5 * vdd {
                    vdd
                } else {
                    0.0
                };
                measure::settled(&p.vector, t, v, start, vdd, td)
                    .map_err(|e| self.stage_err(arc, slew, load, &p.node, e))?;
                starts.push(start);
            }
            // The output driven by the disable edge, every internal node
            // that moved at rest at a rail before it and at the end (the
            // output floats after the disable edge and is not asked).
            let at_rail = |v: &[f64], at: f64| {
                let x = measure::value_at(t, v, at);
                if x > 0.5 * vdd { vdd } else { 0.0 }
            };
            let mut unsettled = measure::settled(&vout, t, &r.vout, driven, vdd, t2)
                .err()
                .map(|e| self.meas_err(arc, slew, load, e));
            for (p, v) in self.probes.iter().zip(&r.nodes) {
                if unsettled.is_some() || p.node == arc.output {
                    continue;
                }
                let check = measure::settled(&p.vector, t, v, at_rail(v, t2), vdd, t2)
                    .and_then(|_| measure::settled(&p.vector, t, v, at_rail(v, tstop), vdd, tstop));
                if let Err(e) = check {
                    unsettled = Some(self.stage_err(arc, slew, load, &p.node, e));
                }
            }
            if let Some(err) = unsettled {
                tries += 1;
                if tries > MAX_WIDEN {
                    return Err(err);
                }
                width *= 2.0;
                continue;
            }
            let m = |x: Result<f64, MeasureError>| x.map_err(|e| self.meas_err(arc, slew, load, e));
            let (t_in, s_en) = self.first_edge(arc, slew, load, &r, en)?;
            let t_out = m(measure::crossing(
                &vout,
                t,
                &r.vout,
                lv.output(high) * vdd,
                out_edge,
                td,
            ))?;
            let s_out = m(measure::slew_time(
                &vout,
                t,
                &r.vout,
                vdd,
                lv.slew(high),
                out_edge,
                td,
            ))?;

            let s_dis = m(measure::slew_time(
                &vin,
                t,
                &r.vin,
                vdd,
                lv.slew(en != Edge::Rise),
                en.flip(),
                t2,
            ))?;
            self.check_source(arc, slew, load, s_en, en)?;
            self.check_source(arc, slew, load, s_dis, en.flip())?;
            self.r_seen = (s_out / (LN4 * load)).clamp(100.0, R_GUESS);
            // Charge drawn from the source: the branch current flows into
            // its + node, so charging the pin on a rising edge is negative.
            // The disable edge's window ends TRISTATE_CHARGE_TAIL_S after
            // its ramp: the output floats from there.
            let q1 = measure::charge(t, &r.iin, 0.0, t2);
            let q2 = measure::charge(t, &r.iin, t2, t2 + t_dis + spec::TRISTATE_CHARGE_TAIL_S);
            let (q_rise, q_fall, s_in_rise, s_in_fall) = if en == Edge::Rise {
                (-q1, q2, s_en, s_dis)
            } else {
                (-q2, q1, s_dis, s_en)
            };
            // Each probe's motion in the enable window [td, t2] and the
            // disable window [t2, tstop] (not the floating output's).
            let mut motions = Vec::with_capacity(r.nodes.len());
            for ((p, v), start) in self.probes.iter().zip(&r.nodes).zip(&starts) {
                let mut mv = [None, None];
                let ends = [(td, t2), (t2, tstop)];
                let mut from = *start;
                for (w, (a, b)) in ends.iter().enumerate() {
                    if w == 1 && p.node == arc.output {
                        break;
                    }
                    let to = at_rail(v, *b);
                    if to != from {
                        let e = if to > from { Edge::Rise } else { Edge::Fall };
                        let s = measure::slew_time(
                            &p.vector,
                            t,
                            v,
                            vdd,
                            lv.slew(e == Edge::Rise),
                            e,
                            *a,
                        )
                        .map_err(|x| self.stage_err(arc, slew, load, &p.node, x))?;
                        mv[w] = Some((e, s / lv.slew_derate));
                    }
                    from = to;
                }
                motions.push(mv);
            }
            return Ok(EnableCase {
                delay: t_out - t_in,
                trans: s_out / lv.slew_derate,
                q_rise,
                q_fall,
                s_in_rise,
                s_in_fall,
                motions,
            });
        }
    }

    /// A `three_state_disable` point at input slew `slew` (s) (`load` F is
    /// on the output but the output is held): two runs, 0 to Z (data
    /// `low`, `cell_rise`) and 1 to Z (`high`, `cell_fall`); transitions 0;
    /// no stage slews (the output is held, see [`Arc::stress_arc`]). The
    /// charges and source slews are the disable edge's; the other edge's
    /// are 0 (a disable point's charge is never used: pin capacitance is
    /// measured on the enable arc's point).
    pub(super) fn disable_point(
        &mut self,
        arc: &Arc,
        levels: &DataLevels,
        slew: f64,
        load: f64,
    ) -> Result<Point, CharError> {
        let (rise_d, q_a, s_a) = self.disable_case(arc, &levels.low, false, slew, load)?;
        let (fall_d, q_b, s_b) = self.disable_case(arc, &levels.high, true, slew, load)?;
        let dis_rises = arc.sense == Sense::PositiveUnate;
        let (q, s) = (0.5 * (q_a + q_b), 0.5 * (s_a + s_b));
        let (q_in_rise, q_in_fall, slew_in_rise, slew_in_fall) = if dis_rises {
            (q, 0.0, s, 0.0)
        } else {
            (0.0, q, 0.0, s)
        };
        Ok(Point {
            delay_in_rise: rise_d,
            trans_in_rise: 0.0,
            delay_in_fall: fall_d,
            trans_in_fall: 0.0,
            q_in_rise,
            q_in_fall,
            slew_in_rise,
            slew_in_fall,
            stages: Vec::new(),
        })
    }

    /// One run of [`Bench::disable_point`], from 1 (`from_high`) or 0:
    /// returns the delay (s), the charge (C) the input draws over its edge
    /// and its measured slew (s, derated).
    fn disable_case(
        &mut self,
        arc: &Arc,
        data: &[(String, bool)],
        from_high: bool,
        slew: f64,
        load: f64,
    ) -> Result<(f64, f64, f64), CharError> {
        let vdd = self.vdd;
        let lv = self.levels;
        // Held at the output delay threshold of the edge it leaves from.
        let v_hold = lv.output(!from_high) * vdd;
        let r_hold = spec::R_HOLD_OHM_TRISTATE;
        let (dis, v_on, v_off) = self.fixture(arc, data, slew, load, r_hold, v_hold)?;
        let t_dis = ramp(&lv, slew, dis == Edge::Rise);
        let td = 20e-12 + 0.5 * t_dis;
        let mut width = t_dis + 200e-12;
        let mut tries = 0;
        let (_, hold, _) = hold_names(&arc.output);
        let signal = format!("{hold}#branch");
        loop {
            let tstop = td + t_dis + width;
            let tmax = (t_dis / 40.0).clamp(0.25e-12, 10e-12);
            let r = self.run(
                arc,
                slew,
                load,
                &[v_on, v_off, td, t_dis, t_dis, 8.0 * tstop, 16.0 * tstop],
                tmax,
                tstop,
            )?;
            let t = &r.t;
            let i0 = measure::value_at(t, &r.ihold, td);
            if !spec::disable_i0_ok(i0) {
                return Err(self.meas_err(
                    arc,
                    slew,
                    load,
                    MeasureError::NoDrive {
                        signal,
                        i0_a: i0,
                        min_a: spec::DISABLE_I0_MIN_A,
                    },
                ));
            }
            let off =
                measure::current_off(&signal, t, &r.ihold, i0, spec::DISABLE_CURRENT_FRACTION, td);
            let t_off = match off {
                Ok(x) => x,
                Err(e) => {
                    tries += 1;
                    if tries > MAX_WIDEN {
                        return Err(self.meas_err(arc, slew, load, e));
                    }
                    width *= 2.0;
                    continue;
                }
            };
            let (t_in, s_in) = self.first_edge(arc, slew, load, &r, dis)?;
            self.check_source(arc, slew, load, s_in, dis)?;
            let q = measure::charge(t, &r.iin, 0.0, tstop);
            let q = if dis == Edge::Rise { -q } else { q };
            return Ok((t_off - t_in, q, s_in / lv.slew_derate));
        }
    }

    /// The capacitance (F) of three-state output `arc.output` in its high
    /// impedance state, from `arc` (an enable or disable arc of that
    /// output: its input is held at its disabling value): full-swing ramps
    /// of [`spec::OUTPUT_CAP_RAMP_S`] up and down through the hold
    /// resistor, no load capacitor, the charge over each ramp, in both data
    /// states of the arc; per edge the larger. `slew` (s) only names the
    /// point in error messages. Like [`Bench::pin_cap`], its value does not
    /// depend on what ran before.
    pub fn output_cap(&mut self, arc: &Arc, slew: f64) -> Result<PinCap, CharError> {
        let Some(levels) = arc.kind.levels().cloned() else {
            return Err(CharError::Setup {
                cell: self.cell.clone(),
                what: format!(
                    "arc {}: output capacitance needs a three-state arc",
                    arc.label()
                ),
            });
        };
        let vdd = self.vdd;
        // The enable input at its disabling value.
        let enables_on_rise = match arc.kind {
            ArcKind::Enable(_) => arc.sense == Sense::PositiveUnate,
            _ => arc.sense != Sense::PositiveUnate,
        };
        let v_off = if enables_on_rise { 0.0 } else { vdd };
        let tr = spec::OUTPUT_CAP_RAMP_S;
        let td = 1e-9;
        let width = 1e-9;
        let t2 = td + tr + width;
        let tstop = t2 + tr + width;
        let tmax = (tr / 40.0).clamp(0.25e-12, 10e-12);
        let mut best = PinCap {
            pin: arc.output.clone(),
            rise: f64::NEG_INFINITY,
            fall: f64::NEG_INFINITY,
        };
        for data in [&levels.low, &levels.high] {
            self.set_data(arc, data, slew, 0.0)?;
            self.open_holds_but(arc, slew, 0.0, &arc.output)?;
            self.set_hold(
                arc,
                slew,
                0.0,
                &arc.output.clone(),
                spec::R_HOLD_OHM_TRISTATE,
                &[0.0, vdd, td, tr, tr, width, 4.0 * tstop],
            )?;
            let r = self.run(arc, slew, 0.0, &dc(v_off), tmax, tstop)?;
            // The hold source delivers the charge: its branch current flows
            // into its + node, so charging the output is negative.
            let rise = -measure::charge(&r.t, &r.ihold, td, td + tr) / vdd;
            let fall = measure::charge(&r.t, &r.ihold, t2, t2 + tr) / vdd;
            best.rise = best.rise.max(rise);
            best.fall = best.fall.max(fall);
        }
        Ok(best)
    }
}
