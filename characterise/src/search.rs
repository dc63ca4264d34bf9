// ------------------------------------------------------------------------------
// search.rs   constraint search, in Rust and in ngspice's control language
// ------------------------------------------------------------------------------

use std::fmt::Write;

use crate::error::{fail, Error, Result};
use crate::ngspice::{number, Place, POINT};

// A step passes when Q reaches its new level and its delay is within this
// share of the reference delay.
pub const DELAY_SHARE: f64 = 0.10;

// Steps of a library search. A check that must resolve a constraint more
// finely than the library's tables sets more in its own plans.
pub const MOST_STEPS: usize = 8;


// Brackets narrower than this end the search early
pub const TOLERANCE: f64 = 1e-12;

// A false-position step keeps this share of the bracket from either end, so
// that a very late capture cannot pin the next step to the passing end.
const THETA_FLOOR: f64 = 0.0625;

// Largest gap between the deck's step and the one computed here
const REPLAY_SLACK: f64 = 1e-15;

// Output lines of a search deck
pub const RECORD: &str = "search-record";
pub const END: &str = "search-end";

// Vectors of the deck. The d, l and b values of one transient live in its own
// plot; the others are made before the first transient, in the constant plot.
const STATE: [&str; 16] =
    ["fx", "flim", "fref", "fe", "fxp", "fxf", "fhp", "fhf", "fhasp", "fhasf", "flast", "fstep", "ftheta", "gv", "gd", "gp"];
pub const DELAY: &str = "fd";
pub const LEVEL: &str = "fl";
pub const BEFORE: &str = "fb";
pub const X: &str = "fx";

// ------------------------------------------------------------------------------
// Settings of one search
// ------------------------------------------------------------------------------

// A starting point as a function of the reference delay
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Affine {
    pub constant: f64,
    pub per_reference: f64,
}

impl Affine {
    pub fn at(&self, reference: f64) -> f64 {
        self.constant + self.per_reference * reference
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Plan {
    pub id: String,
    pub label: String,
    // Far on the passing side
    pub reference: f64,
    pub pass: Affine,
    pub fail: Affine,
    // The stimulus holds every step only below this reference delay.
    pub reference_limit: f64,
    // Q before the edge, and the level it must take
    pub initial: f64,
    pub target: f64,
    // Band around the new level, and around the old one before the edge
    pub band: f64,
    pub settled: f64,
    pub most_steps: usize,
}

impl Plan {
    // Reference, both starts and every step
    pub fn most_transients(&self) -> usize {
        3 + self.most_steps
    }

    pub fn limit(&self, reference: f64) -> f64 {
        (1.0 + DELAY_SHARE) * reference
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Role {
    Reference,
    PassStart,
    FailStart,
    Step,
}

impl Role {
    pub fn word(self) -> &'static str {
        match self {
            Role::Reference => "reference",
            Role::PassStart => "pass-start",
            Role::FailStart => "fail-start",
            Role::Step => "step",
        }
    }

    fn from_word(word: &str) -> Option<Role> {
        [Role::Reference, Role::PassStart, Role::FailStart, Role::Step].into_iter().find(|role| role.word() == word)
    }
}

// What one transient gave: the clock-to-Q delay if Q crossed, Q's level at
// the end, and Q's level just before the clock edge.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Sample {
    pub delay: Option<f64>,
    pub level: f64,
    pub before: f64,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Verdict {
    Pass(f64),
    // Captured, but later than the limit
    Late(f64),
    Miss,
}

pub fn verdict(plan: &Plan, sample: &Sample, limit: f64) -> Verdict {
    match sample.delay {
        Some(delay) if (sample.level - plan.target).abs() <= plan.band => {
            if delay <= limit {
                Verdict::Pass(delay)
            } else {
                Verdict::Late(delay)
            }
        }
        _ => Verdict::Miss,
    }
}

// Near the edge of capture a flop's delay beyond the reference grows about
// exponentially in x, so its logarithm is close to a straight line. This is
// the logarithm of the limit's excess over it: positive on the passing side
// and negative on the late one. A delay at or below the reference gives none.
pub fn weight(delay: f64, reference: f64, excess_limit: f64) -> Option<f64> {
    let excess = delay - reference;
    (excess > 0.0).then(|| excess_limit.ln() - excess.ln())
}

pub trait Judge {
    fn sample(&mut self, role: Role, x: f64) -> Result<Sample>;
}

#[derive(Debug, Clone, PartialEq)]
pub struct Found {
    // Least passing x found, and the nearest failing one
    pub pass: f64,
    pub fail: f64,
    pub reference: f64,
    pub steps: usize,
}

// ------------------------------------------------------------------------------
// Search
// ------------------------------------------------------------------------------

fn checked(plan: &Plan, judge: &mut dyn Judge, role: Role, x: f64) -> Result<Sample> {
    let sample = judge.sample(role, x)?;
    if (sample.before - plan.initial).abs() > plan.settled {
        return fail(format!(
            "{}: Q is {:.4} V before the clock edge of the {} at {:.2} ps, not its old level of {} V",
            plan.label,
            sample.before,
            role.word(),
            x * 1e12,
            plan.initial
        ));
    }
    Ok(sample)
}

// Bisection between the two starting points, with an Illinois false-position
// step on weight() whenever both ends carry one. The deck's control block runs the
// same steps; see control().
pub fn run(plan: &Plan, judge: &mut dyn Judge) -> Result<Found> {
    let sample = checked(plan, judge, Role::Reference, plan.reference)?;
    let reference = match (verdict(plan, &sample, 1.0), sample.delay) {
        (Verdict::Pass(_), Some(delay)) => delay,
        _ => {
            return fail(format!(
                "{}: the reference clock-to-Q measure failed (Q at {:.4} V at the end, delay {})",
                plan.label,
                sample.level,
                sample.delay.map_or("not measured".to_string(), |delay| format!("{:.2} ps", delay * 1e12))
            ))
        }
    };
    if reference >= plan.reference_limit {
        return fail(format!(
            "{}: the reference clock-to-Q delay of {:.2} ps is not below the {:.2} ps that the stimulus allows",
            plan.label,
            reference * 1e12,
            plan.reference_limit * 1e12
        ));
    }
    let limit = plan.limit(reference);
    let excess_limit = limit - reference;

    // Starting points on both sides
    let mut pass = plan.pass.at(reference);
    let mut failing = plan.fail.at(reference);
    let mut pass_weight = match verdict(plan, &checked(plan, judge, Role::PassStart, pass)?, limit) {
        Verdict::Pass(delay) => weight(delay, reference, excess_limit),
        other => {
            return fail(format!(
                "{}: the starting points do not lie on both sides of the constraint, because the passing start at {:.2} ps fails ({other:?})",
                plan.label,
                pass * 1e12
            ))
        }
    };
    let mut fail_weight = match verdict(plan, &checked(plan, judge, Role::FailStart, failing)?, limit) {
        Verdict::Pass(_) => {
            return fail(format!(
                "{}: the starting points do not lie on both sides of the constraint, because the failing start at {:.2} ps passes",
                plan.label,
                failing * 1e12
            ))
        }
        Verdict::Late(delay) => weight(delay, reference, excess_limit),
        Verdict::Miss => None,
    };

    let mut steps = 0;
    let mut last: Option<bool> = None;
    while steps < plan.most_steps {
        if (failing - pass).abs() <= TOLERANCE {
            break;
        }
        let mut x = (pass + failing) / 2.0;
        if let (Some(high), Some(low)) = (pass_weight, fail_weight) {
            let theta = (high / (high - low)).clamp(THETA_FLOOR, 1.0 - THETA_FLOOR);
            x = pass + (failing - pass) * theta;
        }
        match verdict(plan, &checked(plan, judge, Role::Step, x)?, limit) {
            Verdict::Pass(delay) => {
                pass = x;
                pass_weight = weight(delay, reference, excess_limit);
                if last == Some(true) {
                    fail_weight = fail_weight.map(|weight| weight / 2.0);
                }
                last = Some(true);
            }
            other => {
                failing = x;
                fail_weight = match other {
                    Verdict::Late(delay) => weight(delay, reference, excess_limit),
                    _ => None,
                };
                if last == Some(false) {
                    pass_weight = pass_weight.map(|weight| weight / 2.0);
                }
                last = Some(false);
            }
        }
        steps += 1;
    }
    Ok(Found { pass, fail: failing, reference, steps })
}

// ------------------------------------------------------------------------------
// Control block
// ------------------------------------------------------------------------------

// weight() of the last transient, for the passing and the failing end
const PASS_WEIGHT: &str = "let fhasp = 0\nif gd - fref > 0\nlet fhasp = 1\nlet fhp = ln(fe) - ln(gd - fref)\nend\n";
const FAIL_WEIGHT: &str = "let fhasf = 0\nif gv = 2\nlet fhasf = 1\nlet fhf = ln(fe) - ln(gd - fref)\nend\n";

fn real(value: f64) -> String {
    format!("{value:e}")
}

// One transient at x = fx: the stimulus's own lines, which must leave fd
// (-1 if Q did not cross), fl and fb in the transient's plot, then the record
// and the verdict gv (1 pass, 2 late, 0 miss) with the delay gd.
fn evaluate(plan: &Plan, role: Role, stimulus: &str, deck: &mut String) {
    deck.push_str(stimulus);
    writeln!(deck, "echo \"{RECORD} {} {}\"", plan.id, role.word()).unwrap();
    writeln!(deck, "print {X} {DELAY} {LEVEL} {BEFORE}").unwrap();
    writeln!(deck, "let gv = 0").unwrap();
    writeln!(deck, "if abs({LEVEL} - {}) <= {}", real(plan.target), real(plan.band)).unwrap();
    writeln!(deck, "if {DELAY} > -0.5").unwrap();
    writeln!(deck, "let gv = 2").unwrap();
    writeln!(deck, "if {DELAY} <= flim").unwrap();
    writeln!(deck, "let gv = 1").unwrap();
    deck.push_str("end\nend\nend\n");
    writeln!(deck, "let gd = {DELAY}").unwrap();
    deck.push_str("destroy all\n");
}

// The same steps as run(), for ngspice. The stimulus text runs one transient
// at the x held in fx.
pub fn control(plan: &Plan, stimulus: &str) -> String {
    let mut deck = String::new();
    writeln!(deck, "echo \"{POINT} {}\"", plan.label).unwrap();
    for name in STATE {
        writeln!(deck, "let {name} = 0").unwrap();
    }

    // Reference
    writeln!(deck, "let {X} = {}", real(plan.reference)).unwrap();
    deck.push_str("let flim = 1\n");
    evaluate(plan, Role::Reference, stimulus, &mut deck);
    deck.push_str("if gv = 1\nlet fref = gd\n");
    writeln!(deck, "if fref < {}", real(plan.reference_limit)).unwrap();
    writeln!(deck, "let flim = {} * fref", real(1.0 + DELAY_SHARE)).unwrap();

    // Starting points
    deck.push_str("let fe = flim - fref\n");
    writeln!(deck, "let fxp = {} + {} * fref", real(plan.pass.constant), real(plan.pass.per_reference)).unwrap();
    writeln!(deck, "let fxf = {} + {} * fref", real(plan.fail.constant), real(plan.fail.per_reference)).unwrap();
    writeln!(deck, "let {X} = fxp").unwrap();
    evaluate(plan, Role::PassStart, stimulus, &mut deck);
    deck.push_str("let gp = gv\n");
    deck.push_str(PASS_WEIGHT);
    writeln!(deck, "let {X} = fxf").unwrap();
    evaluate(plan, Role::FailStart, stimulus, &mut deck);
    deck.push_str(FAIL_WEIGHT);

    // Steps
    deck.push_str("if gp = 1\nif gv <> 1\nlet fstep = 0\nlet flast = 0\n");
    writeln!(deck, "while fstep < {}", plan.most_steps).unwrap();
    writeln!(deck, "if abs(fxf - fxp) <= {}\nbreak\nend", real(TOLERANCE)).unwrap();
    writeln!(deck, "let {X} = (fxp + fxf) / 2").unwrap();
    deck.push_str("if fhasp = 1\nif fhasf = 1\nlet ftheta = fhp / (fhp - fhf)\n");
    writeln!(deck, "if ftheta < {}\nlet ftheta = {}\nend", real(THETA_FLOOR), real(THETA_FLOOR)).unwrap();
    writeln!(deck, "if ftheta > {}\nlet ftheta = {}\nend", real(1.0 - THETA_FLOOR), real(1.0 - THETA_FLOOR)).unwrap();
    writeln!(deck, "let {X} = fxp + (fxf - fxp) * ftheta\nend\nend").unwrap();
    evaluate(plan, Role::Step, stimulus, &mut deck);
    deck.push_str("if gv = 1\n");
    writeln!(deck, "let fxp = {X}").unwrap();
    deck.push_str(PASS_WEIGHT);
    deck.push_str("if flast = 1\nlet fhf = fhf / 2\nend\nlet flast = 1\nelse\n");
    writeln!(deck, "let fxf = {X}").unwrap();
    deck.push_str(FAIL_WEIGHT);
    deck.push_str("if flast = 2\nlet fhp = fhp / 2\nend\nlet flast = 2\nend\n");
    deck.push_str("let fstep = fstep + 1\nend\n");
    deck.push_str("end\nend\nend\nend\n");
    writeln!(deck, "echo \"{END} {}\"", plan.id).unwrap();
    deck
}

// ------------------------------------------------------------------------------
// Deck output
// ------------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct Record {
    pub role: Role,
    pub x: f64,
    pub sample: Sample,
}

// Records by search id, in the order that ngspice ran them
pub type Records = std::collections::BTreeMap<String, Vec<Record>>;

// A record whose values are still being read: search, role and values so far
type Open = (String, Role, Vec<(String, f64)>);

// The delay measure of a step may fail; no other may.
fn failed_measure(line: &str) -> Option<String> {
    crate::ngspice::failed_measure(line).filter(|name| name != DELAY)
}

fn failed_step_measure(line: &str) -> bool {
    crate::ngspice::failed_measure(line).is_some_and(|name| name == DELAY)
}

// Printed value, plot prefix dropped
fn printed(line: &str) -> Option<(String, &str)> {
    let (name, rest) = line.trim().split_once('=')?;
    let name = name.trim().rsplit('.').next()?.to_ascii_lowercase();
    Some((name, rest.split_whitespace().next().unwrap_or("")))
}

// Every record with its four values, each search closed, and the deck's end.
// A failed delay measure of a step is an expected outcome; any other error
// line stops the read.
pub fn read(text: &str, ids: &[String]) -> Result<Records> {
    let mut records: Records = ids.iter().map(|id| (id.clone(), Vec::new())).collect();
    let mut closed: Vec<String> = Vec::new();
    let mut place = Place::start();
    let mut open: Option<Open> = None;
    let names = [X, DELAY, LEVEL, BEFORE];
    for line in text.lines() {
        let trimmed = line.trim();
        if place.take(trimmed) {
            continue;
        }
        let point = &place.point;
        if failed_step_measure(line) {
            continue;
        }
        if let Some(name) = failed_measure(line) {
            return fail(format!("measure {name} failed, at {point}"));
        }
        if crate::ngspice::is_error(line) {
            return fail(format!("ngspice: {trimmed:.160}, at {point}"));
        }
        let words: Vec<&str> = trimmed.split_whitespace().collect();
        if words.first() == Some(&RECORD) {
            if open.is_some() {
                return fail(format!("a search record is cut short before {trimmed:?}, at {point}"));
            }
            let (Some(id), Some(role), 3) = (words.get(1), words.get(2).and_then(|word| Role::from_word(word)), words.len()) else {
                return fail(format!("garbled search record {trimmed:?}, at {point}"));
            };
            if !records.contains_key(*id) || closed.iter().any(|name| name == id) {
                return fail(format!("search record of {id}, which the deck does not hold open, at {point}"));
            }
            open = Some((id.to_string(), role, Vec::new()));
            continue;
        }
        if words.first() == Some(&END) {
            let Some(id) = words.get(1).filter(|_| words.len() == 2) else {
                return fail(format!("garbled search end {trimmed:?}, at {point}"));
            };
            if open.is_some() || !records.contains_key(*id) || closed.iter().any(|name| name == id) {
                return fail(format!("search {id} ends out of order, at {point}"));
            }
            closed.push(id.to_string());
            continue;
        }
        let Some((id, role, values)) = open.as_mut() else { continue };
        let Some((name, word)) = printed(line) else { continue };
        if names.get(values.len()) != Some(&name.as_str()) {
            continue;
        }
        let value = number(word).map_err(|error| Error::new(format!("garbled {name} of a {} record of {id}: {error}, at {point}", role.word())))?;
        values.push((name, value));
        if values.len() == names.len() {
            let get = |at: usize| values[at].1;
            let delay = Some(get(1)).filter(|delay| *delay > -0.5);
            let record = Record { role: *role, x: get(0), sample: Sample { delay, level: get(2), before: get(3) } };
            records.get_mut(id.as_str()).expect("known search").push(record);
            open = None;
        }
    }
    if let Some((id, role, _)) = open {
        return fail(format!("the {} record of {id} has no values, at {}", role.word(), place.point));
    }
    if !place.done {
        return fail(format!("ngspice's output stops before the deck's end, after {}", place.point));
    }
    if let Some(id) = ids.iter().find(|id| !closed.contains(id)) {
        return fail(format!("search {id} did not finish"));
    }
    Ok(records)
}

// Answers from a deck's records, in order, checking that the deck simulated
// the x that the search asks for.
pub struct Replay<'a> {
    pub label: &'a str,
    pub records: &'a [Record],
    pub at: usize,
}

impl Judge for Replay<'_> {
    fn sample(&mut self, role: Role, x: f64) -> Result<Sample> {
        let Some(record) = self.records.get(self.at) else {
            return fail(format!("{}: the deck holds {} transients, and the search asks for more", self.label, self.records.len()));
        };
        if record.role != role || (record.x - x).abs() > REPLAY_SLACK {
            return fail(format!(
                "{}: the deck ran a {} at {:.4} ps where the search takes a {} at {:.4} ps",
                self.label,
                record.role.word(),
                record.x * 1e12,
                role.word(),
                x * 1e12
            ));
        }
        self.at += 1;
        Ok(record.sample)
    }
}

// The search again, over a deck's records, all of them used
pub fn replay(plan: &Plan, records: &[Record]) -> Result<Found> {
    let mut judge = Replay { label: &plan.label, records, at: 0 };
    let found = run(plan, &mut judge)?;
    if judge.at != records.len() {
        return fail(format!("{}: the deck ran {} transients, and the search takes {}", plan.label, records.len(), judge.at));
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::ngspice::DONE;

    const REFERENCE: f64 = 600e-12;

    // Setup-like plan: passes at small x
    fn plan() -> Plan {
        Plan {
            id: "s0".into(),
            label: "test search".into(),
            reference: -3e-9,
            pass: Affine { constant: -0.3e-9, per_reference: -1.0 },
            fail: Affine { constant: 0.2e-9, per_reference: 1.0 },
            reference_limit: 2e-9,
            initial: 0.0,
            target: 3.0,
            band: 0.3,
            settled: 0.03,
            most_steps: MOST_STEPS,
        }
    }

    // Q's delay as a function of x, None where the flop misses
    struct Stub<F: Fn(f64) -> Option<f64>> {
        delay: F,
        calls: Vec<(Role, f64)>,
    }

    impl<F: Fn(f64) -> Option<f64>> Judge for Stub<F> {
        fn sample(&mut self, role: Role, x: f64) -> Result<Sample> {
            self.calls.push((role, x));
            let delay = (self.delay)(x);
            Ok(Sample { delay, level: if delay.is_some() { 3.0 } else { 0.0 }, before: 0.0 })
        }
    }

    fn stub<F: Fn(f64) -> Option<f64>>(delay: F) -> Stub<F> {
        Stub { delay, calls: Vec::new() }
    }

    // A flop that captures later as x nears the end of its window, 20 ps past
    // the boundary, and misses beyond it. The delay is 1.1 times the reference
    // exactly at the boundary.
    fn flop(boundary: f64) -> impl Fn(f64) -> Option<f64> {
        move |x: f64| {
            let window = boundary + 20e-12;
            (x < window).then(|| REFERENCE * (1.0 + 2e-12 / (window - x)))
        }
    }

    #[test]
    fn search_finds_a_smooth_boundary_in_eight_steps() {
        let mut judge = stub(flop(45e-12));
        let found = run(&plan(), &mut judge).unwrap();
        assert!(found.steps <= MOST_STEPS);
        assert_eq!(judge.calls.len(), 3 + found.steps);
        assert!(judge.calls.len() <= plan().most_transients());

        // The reference is itself a little late, which moves the boundary from
        // 45 ps to where the delay meets 1.1 times it.
        let boundary = 65e-12 - 2e-12 * REFERENCE / (1.1 * found.reference - REFERENCE);
        assert!(boundary > 45e-12 && boundary < 46e-12);
        assert!(found.pass <= boundary && found.fail > boundary, "{found:?} against {boundary:e}");
        assert!(found.fail - found.pass < 1e-12, "{found:?}");
    }

    // Delays of 1.0999 and 1.1001 times the reference on either side of the
    // boundary, and the reference delay far from it
    fn step_flop(boundary: f64, pass_below: bool) -> impl Fn(f64) -> Option<f64> {
        move |x: f64| {
            let passing = if pass_below { x <= boundary } else { x >= boundary };
            Some(match (passing, (x - boundary).abs() < 0.5e-9) {
                (true, true) => 1.0999 * REFERENCE,
                (true, false) => REFERENCE,
                (false, _) => 1.1001 * REFERENCE,
            })
        }
    }

    #[test]
    fn delay_just_past_the_limit_fails_and_just_inside_passes() {
        let mut judge = stub(step_flop(45e-12, true));
        let found = run(&plan(), &mut judge).unwrap();
        assert!(found.pass <= 45e-12 && found.fail > 45e-12, "{found:?}");

        // Hold-like: passes at large x
        let mut hold = plan();
        hold.reference = 3e-9;
        std::mem::swap(&mut hold.pass, &mut hold.fail);
        let mut judge = stub(step_flop(130e-12, false));
        let found = run(&hold, &mut judge).unwrap();
        assert!(found.pass >= 130e-12 && found.fail < 130e-12, "{found:?}");
    }

    #[test]
    fn every_verdict_follows_the_ten_percent_limit() {
        let plan = plan();
        let limit = plan.limit(REFERENCE);
        let sample = |delay: f64| Sample { delay: Some(delay), level: 3.0, before: 0.0 };
        assert!(matches!(verdict(&plan, &sample(1.0999 * REFERENCE), limit), Verdict::Pass(_)));
        assert!(matches!(verdict(&plan, &sample(1.1001 * REFERENCE), limit), Verdict::Late(_)));
        // Q short of its new level, by just past and just inside the band
        let low = Sample { delay: Some(REFERENCE), level: 3.0 - 0.3001, before: 0.0 };
        assert_eq!(verdict(&plan, &low, limit), Verdict::Miss);
        let near = Sample { delay: Some(REFERENCE), level: 3.0 - 0.2999, before: 0.0 };
        assert!(matches!(verdict(&plan, &near, limit), Verdict::Pass(_)));
        assert_eq!(verdict(&plan, &Sample { delay: None, level: 3.0, before: 0.0 }, limit), Verdict::Miss);
    }

    #[test]
    fn a_failing_step_is_an_outcome_and_not_an_error() {
        let mut judge = stub(|x: f64| (x < 45e-12).then_some(REFERENCE));
        let found = run(&plan(), &mut judge).unwrap();
        assert!(found.pass < 45e-12 && found.fail >= 45e-12);
        assert!(judge.calls.iter().any(|(role, x)| *role == Role::Step && *x >= 45e-12));
    }

    #[test]
    fn starts_that_do_not_straddle_are_refused() {
        // The passing start fails
        let mut judge = stub(|x: f64| (!(-2e-9..=5e-9).contains(&x)).then_some(REFERENCE));
        let error = run(&plan(), &mut judge).unwrap_err();
        assert!(error.0.contains("passing start"), "{error}");
        // The failing start passes
        let mut judge = stub(|x: f64| (x < 2e-9).then_some(REFERENCE));
        let error = run(&plan(), &mut judge).unwrap_err();
        assert!(error.0.contains("failing start"), "{error}");
    }

    #[test]
    fn failed_reference_is_refused() {
        let mut judge = stub(|x: f64| (x > -1e-9 && x < 0.0).then_some(REFERENCE));
        let error = run(&plan(), &mut judge).unwrap_err();
        assert!(error.0.contains("reference clock-to-Q measure failed"), "{error}");
        let mut slow = stub(|_: f64| Some(2.1e-9));
        assert!(run(&plan(), &mut slow).unwrap_err().0.contains("not below"));
    }

    #[test]
    fn q_away_from_its_old_level_is_refused() {
        struct Wrong;
        impl Judge for Wrong {
            fn sample(&mut self, _: Role, _: f64) -> Result<Sample> {
                Ok(Sample { delay: Some(REFERENCE), level: 3.0, before: 0.0301 })
            }
        }
        assert!(run(&plan(), &mut Wrong).unwrap_err().0.contains("old level"));
    }

    // ------------------------------------------------------------------------------
    // Records
    // ------------------------------------------------------------------------------

    fn record_lines(found: &[(Role, f64, Option<f64>, f64)]) -> String {
        let mut text = String::from("point test search\n");
        for (role, x, delay, level) in found {
            text.push_str(&format!("{RECORD} s0 {}\n", role.word()));
            if delay.is_none() {
                text.push_str("Error: measure  fd  trig(TARG) : out of interval\n meas tran fd trig v(clk) val=1.5 rise=1 targ v(q) val=1.5 rise=1 failed!\n");
            }
            text.push_str(&format!("const.fx = {x:.12e}\ntran3.fd = {:.12e}\nfl = {level:.12e}\nfb = 0.000000000000e+00\n", delay.unwrap_or(-1.0)));
        }
        text.push_str(&format!("{END} s0\n{DONE}\n"));
        text
    }

    fn simulated() -> (Plan, String) {
        let plan = plan();
        let mut judge = stub(flop(45e-12));
        run(&plan, &mut judge).unwrap();
        let calls: Vec<(Role, f64, Option<f64>, f64)> = judge
            .calls
            .iter()
            .map(|(role, x)| {
                let delay = flop(45e-12)(*x);
                (*role, *x, delay, if delay.is_some() { 3.0 } else { 0.0 })
            })
            .collect();
        (plan, record_lines(&calls))
    }

    #[test]
    fn deck_records_replay_to_the_same_result() {
        let (plan, text) = simulated();
        let records = read(&text, &["s0".to_string()]).unwrap();
        let found = replay(&plan, &records["s0"]).unwrap();
        let mut judge = stub(flop(45e-12));
        assert!((found.pass - run(&plan, &mut judge).unwrap().pass).abs() < 1e-18);
    }

    #[test]
    fn records_of_another_search_path_are_refused() {
        let (plan, text) = simulated();
        let records = read(&text, &["s0".to_string()]).unwrap();
        let mut moved = records["s0"].clone();
        moved[4].x += 1e-13;
        assert!(replay(&plan, &moved).unwrap_err().0.contains("the deck ran"));
        let mut short = records["s0"].clone();
        short.pop();
        assert!(replay(&plan, &short).is_err());
        let mut long = records["s0"].clone();
        long.push(long[3].clone());
        assert!(replay(&plan, &long).is_err());
    }

    #[test]
    fn garbled_or_missing_output_is_refused() {
        let (_, text) = simulated();
        let ids = ["s0".to_string()];
        assert!(read(&text, &ids).is_ok());
        assert!(read(&text.replace(DONE, ""), &ids).is_err());
        assert!(read(&text.replace(&format!("{END} s0"), ""), &ids).is_err());
        assert!(read("", &ids).is_err());
        let cut = text.find("fl = ").unwrap();
        assert!(read(&format!("{}{RECORD} s0 step\n{END} s0\n{DONE}\n", &text[..cut]), &ids).is_err());
        let start = text.find("\nfl = ").unwrap() + 1;
        let end = start + text[start..].find('\n').unwrap();
        let garbled = format!("{}fl = 3.0q{}", &text[..start], &text[end..]);
        assert!(read(&garbled, &ids).unwrap_err().0.contains("garbled"));
        let other = text.replacen("trig(TARG)", "x", 1).replacen("meas tran fd", "meas tran fq", 1);
        assert!(read(&other, &ids).is_err());
        assert!(read(&text.replacen("fl = ", "Error: no such vector fl\nfl = ", 1), &ids).is_err());
        assert!(read(&text.replacen(&format!("{RECORD} s0 step"), &format!("{RECORD} s0 leap"), 1), &ids).is_err());
        assert!(read(&text, &["s0".to_string(), "s1".to_string()]).unwrap_err().0.contains("s1"));
    }

    // A flop that misses at once past its boundary leaves no weight on the
    // failing side, so the search bisects and stops at the plan's count.
    #[test]
    fn search_stops_at_its_own_step_count() {
        let sharp = |x: f64| (x < 45e-12).then_some(REFERENCE);
        let start = plan().fail.at(REFERENCE) - plan().pass.at(REFERENCE);
        for steps in [MOST_STEPS, 10] {
            let widest = start / f64::powi(2.0, steps as i32);
            let mut finer = plan();
            finer.most_steps = steps;
            let mut judge = stub(sharp);
            let found = run(&finer, &mut judge).unwrap();
            assert_eq!(found.steps, steps);
            assert_eq!(judge.calls.len(), 3 + steps);
            assert!(found.fail - found.pass <= widest * 1.0001 && found.pass < 45e-12 && found.fail >= 45e-12, "{found:?}");
        }
        let mut finer = plan();
        finer.most_steps = 12;
        assert!(control(&finer, "tran 1p 1n\n").contains("while fstep < 12"));
    }

    #[test]
    fn control_block_holds_each_step_once_and_closes() {
        let text = control(&plan(), "tran 1p 1n\n");
        assert_eq!(text.matches("tran 1p 1n").count(), 4);
        assert_eq!(text.matches("\nwhile ").count(), 1);
        let opened = text.lines().filter(|line| line.starts_with("if ") || line.starts_with("while ")).count();
        assert_eq!(text.lines().filter(|line| *line == "end").count(), opened);
        assert!(text.contains(&format!("while fstep < {MOST_STEPS}")));
        assert!(text.contains("let flim = 1.1e0 * fref"));
    }
}
