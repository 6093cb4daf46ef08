use std::f64::consts::PI;

use super::{Admittance, PadNetwork, ADMITTANCE_FIRST, ADMITTANCE_LAST, ADMITTANCE_MIN_POINTS};

pub const TAU_FIRST: f64 = 1e-12;
pub const TAU_LAST: f64 = 10e-9;
pub const TAU_PER_DECADE: usize = 20;

/// The pad network fitted to the admittance, and how far it misses.
#[derive(Clone, Debug, PartialEq)]
pub struct Fit {
    pub network: PadNetwork, // a fit without the series branch has r2 and c2 at 0
    pub residual: f64,       // RMS of |Y_fit - Y| / |Y| over the points
}

/// C1 beside R2 in series with C2, by least squares on G and B with every point
/// weighted by 1 / |Y|. For a given time constant R2 C2 the admittance is linear
/// in C1 and C2, so the time constant is searched on a log grid and refined by
/// golden section, and the capacitances are solved at each step.
pub fn fit(admittance: &Admittance) -> Result<Fit, String> {
    let points = points(admittance)?;

    // TIME CONSTANT GRID
    let decades = (TAU_LAST / TAU_FIRST).log10();
    let count = (decades * TAU_PER_DECADE as f64).round() as usize + 1;
    let logs: Vec<f64> = (0..count).map(|k| TAU_FIRST.ln() + (TAU_LAST / TAU_FIRST).ln() * k as f64 / (count - 1) as f64).collect();
    let costs: Vec<f64> = logs.iter().map(|&log| capacitances(&points, log.exp()).2).collect();
    let best = (0..count).min_by(|&a, &b| costs[a].total_cmp(&costs[b])).expect("a grid of time constants");

    // GOLDEN SECTION
    let cost = |log: f64| capacitances(&points, log.exp()).2;
    let (mut low, mut high) = (logs[best.saturating_sub(1)], logs[(best + 1).min(count - 1)]);
    let ratio = (5f64.sqrt() - 1.0) / 2.0;
    let (mut left, mut right) = (high - ratio * (high - low), low + ratio * (high - low));
    let (mut left_cost, mut right_cost) = (cost(left), cost(right));
    while high - low > 1e-12 {
        if left_cost <= right_cost {
            (high, right, right_cost) = (right, left, left_cost);
            left = high - ratio * (high - low);
            left_cost = cost(left);
        } else {
            (low, left, left_cost) = (left, right, right_cost);
            right = low + ratio * (high - low);
            right_cost = cost(right);
        }
    }

    // Where the cost dips twice inside the bracket the section can end above the
    // grid's best point, which then stands.
    let refined = (low + high) / 2.0;
    let tau = if cost(refined) <= costs[best] { refined.exp() } else { logs[best].exp() };
    let (c1, c2, total) = capacitances(&points, tau);
    let network = if c2 > 0.0 { PadNetwork { c1, r2: tau / c2, c2 } } else { PadNetwork { c1, r2: 0.0, c2: 0.0 } };
    Ok(Fit { network, residual: (total / points.len() as f64).sqrt() })
}

/// One measured point: angular frequency, G and B.
struct Point {
    omega: f64,
    conductance: f64,
    susceptance: f64,
}

fn points(admittance: &Admittance) -> Result<Vec<Point>, String> {
    let count = admittance.frequency.len();
    if admittance.conductance.len() != count || admittance.susceptance.len() != count {
        return Err(format!(
            "the pad admittance has {count} frequencies, {} conductances and {} susceptances",
            admittance.conductance.len(),
            admittance.susceptance.len()
        ));
    }
    if count < ADMITTANCE_MIN_POINTS {
        return Err(format!("the pad admittance has {count} points, fewer than the {ADMITTANCE_MIN_POINTS} the fit needs"));
    }
    let values = admittance.frequency.iter().chain(&admittance.conductance).chain(&admittance.susceptance);
    if values.clone().any(|value| !value.is_finite()) {
        return Err("the pad admittance holds a value that is not a number".to_string());
    }
    if admittance.frequency.windows(2).any(|pair| !(pair[1] > pair[0])) {
        return Err("the pad admittance's frequencies do not rise".to_string());
    }
    let (first, last) = (admittance.frequency[0], admittance.frequency[count - 1]);
    if first < ADMITTANCE_FIRST * 0.99 || last > ADMITTANCE_LAST * 1.01 {
        return Err(format!("the pad admittance runs from {first:.4e} to {last:.4e} Hz, outside {ADMITTANCE_FIRST:.1e} to {ADMITTANCE_LAST:.1e} Hz"));
    }

    let mut points = Vec::with_capacity(count);
    for k in 0..count {
        let (conductance, susceptance) = (admittance.conductance[k], admittance.susceptance[k]);
        if conductance == 0.0 && susceptance == 0.0 {
            return Err(format!("the pad admittance is zero at {:.4e} Hz, so it can't weight that point", admittance.frequency[k]));
        }
        points.push(Point { omega: 2.0 * PI * admittance.frequency[k], conductance, susceptance });
    }
    Ok(points)
}

// LINEAR SOLVE

/// C1 and C2 at least 0 that fit best for the time constant `tau`, and the
/// weighted sum of squares they leave.
fn capacitances(points: &[Point], tau: f64) -> (f64, f64, f64) {
    // Rows G then B of each point, weighted: C1 gives (0, w), C2 gives (w^2 tau, w) / (1 + w^2 tau^2)
    let mut first = Vec::with_capacity(2 * points.len());
    let mut second = Vec::with_capacity(2 * points.len());
    let mut measured = Vec::with_capacity(2 * points.len());
    for point in points {
        let weight = 1.0 / point.conductance.hypot(point.susceptance);
        let (omega, denominator) = (point.omega, 1.0 + (point.omega * tau).powi(2));
        first.extend([0.0, omega * weight]);
        second.extend([omega * omega * tau / denominator * weight, omega / denominator * weight]);
        measured.extend([point.conductance * weight, point.susceptance * weight]);
    }
    let cost = |c1: f64, c2: f64| (0..measured.len()).map(|k| (first[k] * c1 + second[k] * c2 - measured[k]).powi(2)).sum::<f64>();

    // BOTH FREE
    if let Some((c1, c2)) = pair(&first, &second, &measured)
        && c1 >= 0.0
        && c2 >= 0.0
    {
        return (c1, c2, cost(c1, c2));
    }

    // ONE AT ZERO
    let alone = |column: &[f64]| (dot(column, &measured) / dot(column, column)).max(0.0);
    let (c1, c2) = (alone(&first), alone(&second));
    let (only_first, only_second) = (cost(c1, 0.0), cost(0.0, c2));
    if only_first <= only_second { (c1, 0.0, only_first) } else { (0.0, c2, only_second) }
}

fn dot(a: &[f64], b: &[f64]) -> f64 {
    a.iter().zip(b).map(|(x, y)| x * y).sum()
}

/// The least-squares solution on two columns by Gram-Schmidt, or None where
/// the columns are too near parallel to part.
fn pair(first: &[f64], second: &[f64], measured: &[f64]) -> Option<(f64, f64)> {
    let r11 = dot(first, first).sqrt();
    let q1: Vec<f64> = first.iter().map(|value| value / r11).collect();
    let r12 = dot(&q1, second);
    let rest: Vec<f64> = second.iter().zip(&q1).map(|(value, q)| value - r12 * q).collect();
    let r22 = dot(&rest, &rest).sqrt();
    if !(r22 > 1e-12 * dot(second, second).sqrt()) {
        return None;
    }
    let q2: Vec<f64> = rest.iter().map(|value| value / r22).collect();
    let along_first = dot(&q1, measured);
    let remaining: Vec<f64> = measured.iter().zip(&q1).map(|(value, q)| value - along_first * q).collect();
    let c2 = dot(&q2, &remaining) / r22;
    let c1 = (along_first - r12 * c2) / r11;
    (c1.is_finite() && c2.is_finite()).then_some((c1, c2))
}

// TESTS

#[cfg(test)]
mod tests {
    use super::*;

    fn network_admittance(network: PadNetwork, frequency: &[f64]) -> Admittance {
        signed_admittance(network.c1, network.r2 * network.c2, network.c2, frequency)
    }

    // The network's admittance for any sign of C1 and C2
    fn signed_admittance(c1: f64, tau: f64, c2: f64, frequency: &[f64]) -> Admittance {
        let (mut conductance, mut susceptance) = (Vec::new(), Vec::new());
        for &f in frequency {
            let omega = 2.0 * PI * f;
            let denominator = 1.0 + (omega * tau).powi(2);
            conductance.push(c2 * omega * omega * tau / denominator);
            susceptance.push(omega * c1 + c2 * omega / denominator);
        }
        Admittance { frequency: frequency.to_vec(), conductance, susceptance }
    }

    fn log_frequencies(count: usize) -> Vec<f64> {
        (0..count).map(|k| ADMITTANCE_FIRST * (ADMITTANCE_LAST / ADMITTANCE_FIRST).powf(k as f64 / (count - 1) as f64)).collect()
    }

    const KNOWN: PadNetwork = PadNetwork { c1: 12.6e-15, r2: 1.2e3, c2: 93e-15 };

    #[test]
    fn a_known_network_is_recovered() {
        let found = fit(&network_admittance(KNOWN, &log_frequencies(16))).unwrap();
        let network = found.network;
        for (name, got, wanted) in [("c1", network.c1, KNOWN.c1), ("r2", network.r2, KNOWN.r2), ("c2", network.c2, KNOWN.c2)] {
            assert!(((got - wanted) / wanted).abs() < 1e-6, "{name}: {got:e} against {wanted:e}");
        }
        assert!(found.residual < 1e-9, "{}", found.residual);
    }

    #[test]
    fn a_network_at_the_least_points_is_recovered() {
        let other = PadNetwork { c1: 40e-15, r2: 150.0, c2: 20e-15 };
        let found = fit(&network_admittance(other, &log_frequencies(ADMITTANCE_MIN_POINTS))).unwrap();
        assert!(((found.network.r2 - other.r2) / other.r2).abs() < 1e-6, "{found:?}");
        assert!(((found.network.c1 - other.c1) / other.c1).abs() < 1e-6, "{found:?}");
    }

    #[test]
    fn a_noisy_admittance_reports_its_residual() {
        let mut admittance = network_admittance(KNOWN, &log_frequencies(20));

        // 1 % of |Y| on each part, alternating in sign
        for k in 0..20 {
            let size = 0.01 * admittance.conductance[k].hypot(admittance.susceptance[k]);
            let sign = if k % 2 == 0 { 1.0 } else { -1.0 };
            admittance.conductance[k] += sign * size;
            admittance.susceptance[k] -= sign * size;
        }
        let found = fit(&admittance).unwrap();
        assert!(found.residual > 0.005 && found.residual < 0.02, "{}", found.residual);
        let total = found.network.c1 + found.network.c2;
        assert!((total / (KNOWN.c1 + KNOWN.c2) - 1.0).abs() < 0.05, "{found:?}");
    }

    #[test]
    fn a_lone_capacitor_fits_without_negative_elements() {
        let lone = PadNetwork { c1: 100e-15, r2: 0.0, c2: 0.0 };
        let found = fit(&network_admittance(lone, &log_frequencies(12))).unwrap();
        assert!(found.network.c1 >= 0.0 && found.network.c2 >= 0.0, "{found:?}");
        assert!(((found.network.c1 + found.network.c2) / lone.c1 - 1.0).abs() < 1e-3, "{found:?}");
        assert!(found.residual < 1e-3, "{}", found.residual);
    }

    #[test]
    fn a_negative_element_is_held_at_zero() {
        let tau = 40e-12;
        for (c1, c2) in [(120e-15, -30e-15), (-5e-15, 90e-15)] {
            let admittance = signed_admittance(c1, tau, c2, &log_frequencies(12));

            // at the data's own time constant the free solve gives the negative element
            let (found_c1, found_c2, cost) = capacitances(&points(&admittance).unwrap(), tau);
            if c1 < 0.0 {
                assert!(found_c1 == 0.0 && found_c2 > 0.0 && cost > 0.0, "{found_c1:e} {found_c2:e} {cost:e}");
            } else {
                assert!(found_c2 == 0.0 && found_c1 > 0.0 && cost > 0.0, "{found_c1:e} {found_c2:e} {cost:e}");
            }

            // and the whole fit keeps every element at 0 or above
            let found = fit(&admittance).unwrap();
            assert!(found.network.c1 >= 0.0 && found.network.c2 >= 0.0 && found.network.r2 >= 0.0, "{found:?}");
            assert!(found.residual > 1e-3, "{found:?}");
        }
    }

    #[test]
    fn the_free_solve_is_kept_where_both_elements_are_positive() {
        let (c1, c2, cost) = capacitances(&points(&network_admittance(KNOWN, &log_frequencies(12))).unwrap(), KNOWN.r2 * KNOWN.c2);
        assert!((c1 / KNOWN.c1 - 1.0).abs() < 1e-9 && (c2 / KNOWN.c2 - 1.0).abs() < 1e-9, "{c1:e} {c2:e}");
        assert!(cost < 1e-20);
    }

    #[test]
    fn too_few_points_are_refused() {
        let admittance = network_admittance(KNOWN, &log_frequencies(ADMITTANCE_MIN_POINTS - 1));
        assert!(fit(&admittance).unwrap_err().contains("fewer"));
    }

    #[test]
    fn frequencies_just_past_the_band_are_refused() {
        let mut low = log_frequencies(10);
        low[0] = ADMITTANCE_FIRST * 0.989;
        assert!(fit(&network_admittance(KNOWN, &low)).is_err());
        low[0] = ADMITTANCE_FIRST * 0.991;
        assert!(fit(&network_admittance(KNOWN, &low)).is_ok());

        let mut high = log_frequencies(10);
        high[9] = ADMITTANCE_LAST * 1.011;
        assert!(fit(&network_admittance(KNOWN, &high)).is_err());
        high[9] = ADMITTANCE_LAST * 1.009;
        assert!(fit(&network_admittance(KNOWN, &high)).is_ok());
    }

    #[test]
    fn a_garbled_admittance_is_refused() {
        let good = network_admittance(KNOWN, &log_frequencies(10));

        let mut falling = good.clone();
        falling.frequency.swap(3, 4);
        assert!(fit(&falling).is_err());

        let mut unknown = good.clone();
        unknown.susceptance[2] = f64::NAN;
        assert!(fit(&unknown).is_err());

        let mut short = good.clone();
        short.conductance.pop();
        assert!(fit(&short).is_err());

        let mut zero = good;
        zero.conductance[5] = 0.0;
        zero.susceptance[5] = 0.0;
        assert!(fit(&zero).is_err());
    }
}
