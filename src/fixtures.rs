use std::fmt;

use serde::Deserialize;

// LEVELS, FIXTURES AND LOADS

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Level {
    Ground,
    Half,
    Vcc,
}

impl Level {
    pub const ALL: [Level; 3] = [Level::Ground, Level::Half, Level::Vcc];

    pub fn name(self) -> &'static str {
        match self {
            Level::Ground => "gnd",
            Level::Half => "vcc/2",
            Level::Vcc => "vcc",
        }
    }

    fn slug(self) -> &'static str {
        match self {
            Level::Ground => "gnd",
            Level::Half => "half",
            Level::Vcc => "vcc",
        }
    }

    pub fn volts(self, vcc: f64) -> f64 {
        match self {
            Level::Ground => 0.0,
            Level::Half => 0.5 * vcc,
            Level::Vcc => vcc,
        }
    }
}

/// A resistor to a voltage: a V-t fixture, or a resistive load.
#[derive(Clone, Copy, Debug, PartialEq, Deserialize)]
#[serde(try_from = "String")]
pub struct Fixture {
    pub ohms: f64,
    pub level: Level,
}

impl Fixture {
    pub const fn new(ohms: f64, level: Level) -> Fixture {
        Fixture { ohms, level }
    }

    /// Reads "300 ohm to gnd", "100 ohm to vcc/2" or "50 ohm to vcc".
    pub fn parse(text: &str) -> Result<Fixture, String> {
        let words: Vec<&str> = text.split_whitespace().collect();
        let [ohms, "ohm", "to", level] = words.as_slice() else {
            return Err(format!("fixture \"{text}\" is not of the form \"R ohm to gnd|vcc/2|vcc\""));
        };
        let ohms: f64 = ohms.parse().map_err(|_| format!("fixture \"{text}\": {ohms} is not a number of ohms"))?;
        if !(ohms.is_finite() && ohms > 0.0) {
            return Err(format!("fixture \"{text}\": the resistance must be positive"));
        }
        let level = Level::ALL
            .into_iter()
            .find(|found| found.name() == *level)
            .ok_or(format!("fixture \"{text}\": {level} is not gnd, vcc/2 or vcc"))?;
        Ok(Fixture { ohms, level })
    }

    pub fn slug(self) -> String {
        format!("r{}_{}", self.ohms, self.level.slug())
    }
}

impl TryFrom<String> for Fixture {
    type Error = String;

    fn try_from(text: String) -> Result<Fixture, String> {
        Fixture::parse(&text)
    }
}

impl fmt::Display for Fixture {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        write!(formatter, "{} ohm to {}", self.ohms, self.level.name())
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Load {
    Resistor(Fixture),
    Capacitor(f64), // farads to ground
}

impl Load {
    pub fn name(self) -> String {
        match self {
            Load::Resistor(fixture) => fixture.to_string(),
            Load::Capacitor(farads) => format!("{} pF", farads * 1e12),
        }
    }

    pub fn slug(self) -> String {
        match self {
            Load::Resistor(fixture) => fixture.slug(),
            Load::Capacitor(farads) => format!("c{}p", (farads * 1e12 * 1e3).round() / 1e3),
        }
    }

    /// The load's deck lines on node pad.
    pub fn deck_lines(self, vcc: f64) -> String {
        match self {
            Load::Resistor(fixture) => format!("rload pad load {}\nvload load 0 {}", fixture.ohms, fixture.level.volts(vcc)),
            Load::Capacitor(farads) => format!("cload pad 0 {farads:e}"),
        }
    }
}

// LOAD LISTS

/// The loads the timing rows judge.
pub const JUDGED_LOADS: [Load; 3] = [Load::Resistor(Fixture::new(50.0, Level::Half)), Load::Capacitor(1e-12), Load::Capacitor(10e-12)];

/// Loads that are printed for the user and judge nothing.
pub const INFORMATION_LOADS: [Load; 3] = [Load::Resistor(Fixture::new(50.0, Level::Ground)), Load::Capacitor(3e-12), Load::Resistor(Fixture::new(100.0, Level::Vcc))];

/// Loads the fixtures are chosen on, none of them judged.
pub const TUNING_LOADS: [Load; 3] = [Load::Resistor(Fixture::new(75.0, Level::Half)), Load::Capacitor(2e-12), Load::Capacitor(5e-12)];

pub const CANDIDATE_OHMS: [f64; 4] = [50.0, 100.0, 300.0, 1000.0];

/// The [Ramp] load of each edge: 50 ohm to ground under a rising edge and to Vcc under a falling one.
pub fn ramp_fixture(rising: bool) -> Fixture {
    Fixture::new(50.0, if rising { Level::Ground } else { Level::Vcc })
}

pub fn is_judged(load: Load) -> bool {
    JUDGED_LOADS.contains(&load)
}

// CANDIDATES

/// Every candidate fixture: each resistance to each level, less the judged 50 ohm to Vcc/2.
pub fn candidates() -> Vec<Fixture> {
    let mut found = Vec::new();
    for level in Level::ALL {
        for ohms in CANDIDATE_OHMS {
            let fixture = Fixture::new(ohms, level);
            if !is_judged(Load::Resistor(fixture)) {
                found.push(fixture);
            }
        }
    }
    found
}

/// Why a pair of fixtures can't hold an edge, if it can't.
pub fn pair_fault(pair: [Fixture; 2]) -> Option<String> {
    for fixture in pair {
        if !candidates().contains(&fixture) {
            return Some(format!("{fixture} is not a candidate fixture"));
        }
    }
    if pair[0].level == pair[1].level {
        return Some(format!("{} and {} end at the same voltage", pair[0], pair[1]));
    }
    None
}

/// Every pair of candidates at different voltages, each once.
pub fn pairs() -> Vec<[Fixture; 2]> {
    let all = candidates();
    let mut found = Vec::new();
    for (position, &first) in all.iter().enumerate() {
        for &second in &all[position + 1..] {
            if pair_fault([first, second]).is_none() {
                found.push([first, second]);
            }
        }
    }
    found
}

// CHOICE

/// One figure of one pair on one tuning load at one corner.
#[derive(Clone, Debug, PartialEq)]
pub struct Score {
    pub pair: usize,
    pub load: Load,
    pub corner: String,
    pub figure: f64,
}

/// The pair whose worst figure over every load and corner is least; ties keep the
/// first pair. A score on a judged load, or one that is not a number, fails.
pub fn choose(pair_count: usize, scores: &[Score]) -> Result<(usize, f64), String> {
    let mut worst = vec![f64::NEG_INFINITY; pair_count];
    for score in scores {
        if is_judged(score.load) {
            return Err(format!("a score on the judged load {} can't choose a fixture", score.load.name()));
        }
        if score.pair >= pair_count {
            return Err(format!("score of pair {} of {pair_count}", score.pair));
        }
        if !score.figure.is_finite() {
            return Err(format!("pair {} has no figure on {} at {}", score.pair, score.load.name(), score.corner));
        }
        worst[score.pair] = worst[score.pair].max(score.figure);
    }
    let mut best: Option<(usize, f64)> = None;
    for (pair, &figure) in worst.iter().enumerate() {
        if figure == f64::NEG_INFINITY {
            return Err(format!("pair {pair} has no score"));
        }
        if best.is_none_or(|(_, least)| figure < least) {
            best = Some((pair, figure));
        }
    }
    best.ok_or("no pair to choose from".to_string())
}

// TESTS

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fixtures_read_and_print_alike() {
        for text in ["300 ohm to gnd", "100 ohm to vcc/2", "50 ohm to vcc"] {
            assert_eq!(Fixture::parse(text).unwrap().to_string(), text);
        }
        for garbled in ["300 ohms to gnd", "x ohm to gnd", "300 ohm to vdd", "-5 ohm to gnd", "300 ohm to", ""] {
            assert!(Fixture::parse(garbled).is_err(), "{garbled}");
        }
    }

    #[test]
    fn candidates_leave_out_the_judged_load_and_pairs_differ_in_voltage() {
        let all = candidates();
        assert_eq!(all.len(), 11);
        assert!(!all.contains(&Fixture::new(50.0, Level::Half)));
        let pairs = pairs();
        assert_eq!(pairs.len(), 4 * 3 + 4 * 4 + 3 * 4);
        assert!(pairs.iter().all(|pair| pair[0].level != pair[1].level));
        assert!(pair_fault([Fixture::new(50.0, Level::Ground), Fixture::new(100.0, Level::Ground)]).is_some());
        assert!(pair_fault([Fixture::new(50.0, Level::Half), Fixture::new(100.0, Level::Ground)]).is_some());
        assert!(pair_fault([Fixture::new(75.0, Level::Vcc), Fixture::new(100.0, Level::Ground)]).is_some());
    }

    #[test]
    fn no_tuning_load_is_judged_or_shown_for_information() {
        for load in TUNING_LOADS {
            assert!(!is_judged(load), "{}", load.name());
            assert!(!INFORMATION_LOADS.contains(&load), "{}", load.name());
        }
        for load in INFORMATION_LOADS {
            assert!(!is_judged(load), "{}", load.name());
        }
    }

    fn score(pair: usize, load: Load, corner: &str, figure: f64) -> Score {
        Score { pair, load, corner: corner.to_string(), figure }
    }

    #[test]
    fn the_pair_with_the_least_worst_figure_is_chosen_in_either_order() {
        let [resistor, small, large] = TUNING_LOADS;

        // pair 0 is worst at 4.0, pair 1 at 3.0 though its typ figure is larger
        let mut scores = vec![
            score(0, resistor, "typ", 1.0),
            score(0, small, "min", 4.0),
            score(1, resistor, "typ", 2.5),
            score(1, large, "max", 3.0),
        ];
        assert_eq!(choose(2, &scores).unwrap(), (1, 3.0));
        scores.reverse();
        assert_eq!(choose(2, &scores).unwrap(), (1, 3.0));

        // and with the pairs' figures exchanged, pair 0
        let swapped: Vec<Score> = scores.iter().map(|found| Score { pair: 1 - found.pair, ..found.clone() }).collect();
        assert_eq!(choose(2, &swapped).unwrap(), (0, 3.0));
    }

    #[test]
    fn a_judged_load_or_a_missing_figure_fails_the_choice() {
        let judged = score(0, JUDGED_LOADS[0], "typ", 1.0);
        assert!(choose(1, &[judged]).unwrap_err().contains("judged"));
        assert!(choose(1, &[score(0, TUNING_LOADS[1], "typ", f64::NAN)]).is_err());
        assert!(choose(2, &[score(0, TUNING_LOADS[1], "typ", 1.0)]).unwrap_err().contains("pair 1 has no score"));
        assert!(choose(0, &[]).is_err());
    }
}
