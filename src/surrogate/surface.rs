use nalgebra::{DMatrix, DVector, SVD};

/// Exponents of the four coded factors: vdd, iovdd, temperature, p.
pub type Term = [u8; 4];

pub const FACTORS: [&str; 4] = ["vdd", "iovdd", "temp", "p"];

const TEMPERATURE: usize = 2;

// Singular values below this fraction of the largest make the design rank-deficient
const RANK_TOLERANCE: f64 = 1e-10;

// A run whose leverage comes this close to 1 can't be left out
const LEVERAGE_MARGIN: f64 = 1e-9;

// TERMS

/// The constant, four linear terms, four squares, six two-factor products and the cube of temperature.
pub fn terms() -> Vec<Term> {
    let mut terms = vec![[0; 4]];
    for power in [1, 2] {
        for factor in 0..4 {
            let mut term = [0; 4];
            term[factor] = power;
            terms.push(term);
        }
    }
    for first in 0..4 {
        for second in first + 1..4 {
            let mut term = [0; 4];
            term[first] = 1;
            term[second] = 1;
            terms.push(term);
        }
    }
    let mut cube = [0; 4];
    cube[TEMPERATURE] = 3;
    terms.push(cube);
    terms
}

pub fn term_name(term: &Term) -> String {
    let parts: Vec<String> = term
        .iter()
        .zip(FACTORS)
        .filter(|(power, _)| **power > 0)
        .map(|(power, factor)| if *power == 1 { factor.to_string() } else { format!("{factor}^{power}") })
        .collect();
    if parts.is_empty() { "1".to_string() } else { parts.join("*") }
}

pub fn evaluate(term: &Term, point: &[f64; 4]) -> f64 {
    term.iter().zip(point).map(|(power, value)| value.powi(*power as i32)).product()
}

// SOLVER

/// The least-squares fit of one design, made once and applied to every table point.
#[derive(Clone, Debug)]
pub struct Solver {
    terms: Vec<Term>,
    design: DMatrix<f64>,   // runs x terms
    solution: DMatrix<f64>, // terms x runs, maps values to coefficients
    leverage: Vec<f64>,     // diagonal of the hat matrix
}

#[derive(Clone, Debug, PartialEq)]
pub struct Fitted {
    pub coefficients: Vec<f64>,
    pub residuals: Vec<f64>,     // fitted less value
    pub leave_one_out: Vec<f64>, // prediction without the run, less its value
}

impl Solver {
    pub fn new(terms: &[Term], points: &[[f64; 4]]) -> Result<Solver, String> {
        if terms.is_empty() {
            return Err("response surface has no terms".to_string());
        }
        if points.len() < terms.len() {
            return Err(format!("response surface needs at least {} runs for {} terms, got {}", terms.len(), terms.len(), points.len()));
        }
        for (run, point) in points.iter().enumerate() {
            if let Some(factor) = point.iter().position(|value| !value.is_finite()) {
                return Err(format!("run {run} has a non-finite {} coordinate ({})", FACTORS[factor], point[factor]));
            }
        }

        // design matrix
        let design = DMatrix::from_fn(points.len(), terms.len(), |run, column| evaluate(&terms[column], &points[run]));
        if let Some(index) = design.iter().position(|value| !value.is_finite()) {
            let (run, column) = (index % points.len(), index / points.len());
            return Err(format!("run {run} overflows term {}", term_name(&terms[column])));
        }

        // rank from the singular values
        let svd = SVD::try_new(design.clone(), true, true, f64::EPSILON * 5.0, 100_000).ok_or("singular value decomposition of the design matrix did not converge")?;
        let largest = svd.singular_values.max();
        if largest.is_nan() || largest <= 0.0 {
            return Err("design matrix is zero".to_string());
        }
        let v_t = svd.v_t.as_ref().ok_or("singular value decomposition returned no right vectors")?;
        let deficient: Vec<usize> = (0..svd.singular_values.len()).filter(|&k| svd.singular_values[k] / largest < RANK_TOLERANCE).collect();
        if !deficient.is_empty() {
            let smallest = svd.singular_values.min() / largest;
            return Err(format!(
                "design matrix is rank-deficient: rank {} of {} terms (smallest singular value {smallest:.3e} of the largest, tolerance {RANK_TOLERANCE:e}); terms that can't be separated: {}",
                terms.len() - deficient.len(),
                terms.len(),
                confounded(terms, v_t, &deficient).join(", ")
            ));
        }

        // pseudo-inverse and leverage
        let u = svd.u.as_ref().ok_or("singular value decomposition returned no left vectors")?;
        let inverse_values = DMatrix::from_diagonal(&svd.singular_values.map(|value| 1.0 / value));
        let solution = v_t.transpose() * inverse_values * u.transpose();
        let leverage = u.row_iter().map(|row| row.norm_squared()).collect();

        Ok(Solver { terms: terms.to_vec(), design, solution, leverage })
    }

    pub fn terms(&self) -> &[Term] {
        &self.terms
    }

    pub fn runs(&self) -> usize {
        self.design.nrows()
    }

    pub fn leverage(&self) -> &[f64] {
        &self.leverage
    }

    pub fn fit(&self, values: &[f64]) -> Result<Fitted, String> {
        if values.len() != self.runs() {
            return Err(format!("response surface got {} values for {} runs", values.len(), self.runs()));
        }
        if let Some(run) = values.iter().position(|value| !value.is_finite()) {
            return Err(format!("run {run} has a non-finite value ({})", values[run]));
        }

        let values = DVector::from_column_slice(values);
        let coefficients = &self.solution * &values;
        let residuals = &self.design * &coefficients - &values;

        // leave-one-out residuals
        let mut leave_one_out = Vec::with_capacity(self.runs());
        for (run, (residual, leverage)) in residuals.iter().zip(&self.leverage).enumerate() {
            let remainder = 1.0 - leverage;
            if remainder < LEVERAGE_MARGIN {
                return Err(format!("run {run} can't be left out: the fit passes through it (leverage {leverage})"));
            }
            leave_one_out.push(residual / remainder);
        }

        Ok(Fitted { coefficients: coefficients.as_slice().to_vec(), residuals: residuals.as_slice().to_vec(), leave_one_out })
    }

    /// Panics if the coefficients don't match the solver's terms, which only a coding error can cause.
    pub fn predict(&self, coefficients: &[f64], point: &[f64; 4]) -> f64 {
        assert_eq!(coefficients.len(), self.terms.len(), "response surface has {} terms, got {} coefficients", self.terms.len(), coefficients.len());
        self.terms.iter().zip(coefficients).map(|(term, coefficient)| coefficient * evaluate(term, point)).sum()
    }
}

fn confounded(terms: &[Term], v_t: &DMatrix<f64>, deficient: &[usize]) -> Vec<String> {
    let mut names = Vec::new();
    for (column, term) in terms.iter().enumerate() {
        let weight: f64 = deficient.iter().map(|&k| v_t[(k, column)].powi(2)).sum();
        if weight > 0.01 {
            names.push(term_name(term));
        }
    }
    names
}

// WORST

/// The entry with the largest absolute figure, the first of a tie; a non-finite figure fails.
pub fn worst<T>(values: impl IntoIterator<Item = (T, f64)>) -> Result<Option<(T, f64)>, String> {
    let mut best: Option<(T, f64)> = None;
    for (index, (item, value)) in values.into_iter().enumerate() {
        if !value.is_finite() {
            return Err(format!("figure {index} is not a finite number ({value})"));
        }
        if best.as_ref().is_none_or(|(_, current)| value.abs() > current.abs()) {
            best = Some((item, value));
        }
    }
    Ok(best)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::surrogate::design::{Half, coded, half_runs, unseen};

    fn coded_runs(half: Half) -> Vec<[f64; 4]> {
        half_runs(half).iter().map(|point| coded(point, half)).collect()
    }

    // all different, some negative
    fn truth() -> Vec<f64> {
        (0..16).map(|k| (1.0 + 0.37 * k as f64) * if k % 3 == 1 { -1.0 } else { 1.0 }).collect()
    }

    fn surface(coefficients: &[f64], point: &[f64; 4]) -> f64 {
        terms().iter().zip(coefficients).map(|(term, coefficient)| coefficient * evaluate(term, point)).sum()
    }

    // deterministic noise in -0.5 to 0.5
    fn noise(count: usize) -> Vec<f64> {
        let mut state: u64 = 0x2545_f491_4f6c_dd1d;
        (0..count)
            .map(|_| {
                state = state.wrapping_mul(6364136223846793005).wrapping_add(1442695040888963407);
                (state >> 11) as f64 / (1u64 << 53) as f64 - 0.5
            })
            .collect()
    }

    // an independent solve for the refits
    fn least_squares(points: &[[f64; 4]], values: &[f64]) -> Vec<f64> {
        let terms = terms();
        let design = DMatrix::from_fn(points.len(), terms.len(), |run, column| evaluate(&terms[column], &points[run]));
        let solution = design.svd(true, true).solve(&DVector::from_column_slice(values), 1e-12).unwrap();
        solution.as_slice().to_vec()
    }

    #[test]
    fn the_term_list_has_16_distinct_terms() {
        let terms = terms();
        assert_eq!(terms.len(), 16);
        let mut names: Vec<String> = terms.iter().map(term_name).collect();
        assert_eq!(names[0], "1");
        assert_eq!(names[15], "temp^3");
        assert!(names.contains(&"vdd*temp".to_string()) && names.contains(&"p^2".to_string()));
        names.sort();
        names.dedup();
        assert_eq!(names.len(), 16);
    }

    #[test]
    fn a_cubic_surface_is_recovered_exactly_on_each_half() {
        let truth = truth();
        for half in Half::ALL {
            let runs = coded_runs(half);
            let solver = Solver::new(&terms(), &runs).unwrap();
            let values: Vec<f64> = runs.iter().map(|point| surface(&truth, point)).collect();
            let fitted = solver.fit(&values).unwrap();

            for (found, expected) in fitted.coefficients.iter().zip(&truth) {
                assert!((found - expected).abs() <= 1e-9 * expected.abs(), "{}: {found} against {expected}", half.name());
            }
            assert!(fitted.residuals.iter().all(|residual| residual.abs() < 1e-9));
            assert!(fitted.leave_one_out.iter().all(|residual| residual.abs() < 1e-9));

            // off the grid
            for point in unseen().iter().filter(|point| Half::of(point) == half) {
                let code = coded(point, half);
                let expected = surface(&truth, &code);
                let found = solver.predict(&fitted.coefficients, &code);
                assert!((found - expected).abs() <= 1e-9 * expected.abs(), "{}: {found} against {expected}", point.name());
            }
        }
    }

    #[test]
    fn fewer_runs_than_terms_are_refused() {
        let runs = coded_runs(Half::Lower);
        let error = Solver::new(&terms(), &runs[..15]).unwrap_err();
        assert!(error.contains("at least 16 runs"), "{error}");
        assert!(Solver::new(&terms(), &runs[..16]).is_err());
    }

    #[test]
    fn a_design_that_cannot_separate_terms_is_refused() {
        // every run at 42.5 C
        let flat: Vec<[f64; 4]> = coded_runs(Half::Lower).iter().map(|point| [point[0], point[1], 0.0, point[3]]).collect();
        let error = Solver::new(&terms(), &flat).unwrap_err();
        assert!(error.contains("rank-deficient") && error.contains("rank 10 of 16"), "{error}");
        assert!(error.contains("temp^3") && error.contains("vdd*temp") && !error.contains("iovdd*p"), "{error}");

        // without the extra temperatures, temp and its cube are the same column
        let runs = coded_runs(Half::Upper);
        let error = Solver::new(&terms(), &runs[..25]).unwrap_err();
        assert!(error.contains("rank 15 of 16") && error.ends_with("separated: temp, temp^3"), "{error}");
    }

    #[test]
    fn a_non_finite_coordinate_is_refused() {
        let mut runs = coded_runs(Half::Lower);
        runs[7][3] = f64::NAN;
        let error = Solver::new(&terms(), &runs).unwrap_err();
        assert!(error.contains("run 7") && error.contains("p coordinate"), "{error}");
        runs[7][3] = f64::INFINITY;
        assert!(Solver::new(&terms(), &runs).is_err());

        runs[7][3] = 1.0;
        runs[7][0] = 1e200;
        let error = Solver::new(&terms(), &runs).unwrap_err();
        assert!(error.contains("run 7 overflows term vdd^2"), "{error}");
    }

    #[test]
    fn leave_one_out_residuals_match_refits_without_each_run() {
        let truth = truth();
        for half in Half::ALL {
            let runs = coded_runs(half);
            let solver = Solver::new(&terms(), &runs).unwrap();
            let values: Vec<f64> = runs.iter().zip(noise(runs.len())).map(|(point, noise)| surface(&truth, point) + noise).collect();
            let fitted = solver.fit(&values).unwrap();
            assert!(fitted.residuals.iter().any(|residual| residual.abs() > 1e-3));

            for left in 0..runs.len() {
                let kept: Vec<usize> = (0..runs.len()).filter(|&run| run != left).collect();
                let points: Vec<[f64; 4]> = kept.iter().map(|&run| runs[run]).collect();
                let coefficients = least_squares(&points, &kept.iter().map(|&run| values[run]).collect::<Vec<_>>());
                let expected = surface(&coefficients, &runs[left]) - values[left];
                let found = fitted.leave_one_out[left];
                assert!((found - expected).abs() < 1e-9, "{} run {left}: {found} against {expected}", half.name());
            }
        }
    }

    #[test]
    fn each_half_keeps_every_run_below_full_leverage() {
        for half in Half::ALL {
            let solver = Solver::new(&terms(), &coded_runs(half)).unwrap();
            let total: f64 = solver.leverage().iter().sum();
            assert!((total - 16.0).abs() < 1e-9, "{total}");
            let largest = solver.leverage().iter().cloned().fold(0.0, f64::max);
            assert!(largest < 1.0 - 1e-6, "{}: {largest}", half.name());
        }
    }

    // Without the 0 C run only the 85 C run tells temp from its cube, so a refit can't leave it out.
    #[test]
    fn a_half_short_of_one_extra_temperature_cannot_leave_the_other_out() {
        let runs = coded_runs(Half::Lower);
        let solver = Solver::new(&terms(), &runs[..26]).unwrap();
        let error = solver.fit(&noise(26)).unwrap_err();
        assert!(error.contains("run 25 can't be left out"), "{error}");
    }

    #[test]
    fn a_run_the_fit_passes_through_cannot_be_left_out() {
        let solver = Solver::new(&[[0; 4], [0, 0, 1, 0]], &[[0.0, 0.0, -1.0, 0.0], [0.0, 0.0, 1.0, 0.0]]).unwrap();
        let error = solver.fit(&[1.0, 2.0]).unwrap_err();
        assert!(error.contains("run 0 can't be left out"), "{error}");
    }

    #[test]
    fn a_garbled_value_list_fails() {
        let runs = coded_runs(Half::Lower);
        let solver = Solver::new(&terms(), &runs).unwrap();
        let mut values = vec![1.0; 27];
        values[12] = f64::NAN;
        let error = solver.fit(&values).unwrap_err();
        assert!(error.contains("run 12") && error.contains("NaN"), "{error}");

        let error = solver.fit(&[1.0; 26]).unwrap_err();
        assert!(error.contains("26 values for 27 runs"), "{error}");
        assert!(solver.fit(&[1.0; 28]).is_err());
    }

    #[test]
    fn worst_picks_the_largest_magnitude_in_either_order() {
        assert_eq!(worst([("a", 0.5), ("b", -2.0)]).unwrap(), Some(("b", -2.0)));
        assert_eq!(worst([("b", -2.0), ("a", 0.5)]).unwrap(), Some(("b", -2.0)));
        assert_eq!(worst([("a", 1.0), ("b", 1.0 + 1e-12)]).unwrap(), Some(("b", 1.0 + 1e-12)));
        assert_eq!(worst([("b", 1.0 + 1e-12), ("a", 1.0)]).unwrap(), Some(("b", 1.0 + 1e-12)));
    }

    #[test]
    fn worst_keeps_the_first_of_a_tie() {
        assert_eq!(worst([("first", 3.0), ("second", -3.0), ("third", 3.0)]).unwrap(), Some(("first", 3.0)));
        assert_eq!(worst(Vec::<(usize, f64)>::new()).unwrap(), None);
    }

    #[test]
    fn worst_fails_on_a_non_finite_figure() {
        let error = worst([("a", 1.0), ("b", f64::NAN), ("c", 5.0)]).unwrap_err();
        assert!(error.contains("figure 1"), "{error}");
        assert!(worst([("a", f64::NAN)]).is_err());
        assert!(worst([("a", 1.0), ("b", f64::INFINITY)]).is_err());
    }
}
