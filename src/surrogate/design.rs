// THE BOX
pub const VDD_MIN: f64 = 1.08;
pub const VDD_SPLIT: f64 = 1.365;
pub const VDD_MAX: f64 = 1.65;
pub const IOVDD_MIN: f64 = 3.0;
pub const IOVDD_MAX: f64 = 3.6;
pub const TEMPERATURE_MIN: f64 = -40.0;
pub const TEMPERATURE_MAX: f64 = 125.0;
pub const PROCESS_MIN: f64 = -1.0; // ss
pub const PROCESS_MAX: f64 = 1.0; // ff

// Mid-levels are written out so that run names print them exactly.
const VDD_LOWER_CENTRE: f64 = 1.2225;
const VDD_UPPER_CENTRE: f64 = 1.5075;
const IOVDD_CENTRE: f64 = 3.3;
const TEMPERATURE_CENTRE: f64 = 42.5;
const PROCESS_CENTRE: f64 = 0.0;

/// The two extra temperature runs of each half, at the centre of the other axes.
pub const EXTRA_TEMPERATURES: [f64; 2] = [0.0, 85.0];

struct Axis {
    name: &'static str,
    unit: &'static str,
    low: f64,
    high: f64,
}

const AXES: [Axis; 4] = [
    Axis { name: "vdd", unit: " V", low: VDD_MIN, high: VDD_MAX },
    Axis { name: "iovdd", unit: " V", low: IOVDD_MIN, high: IOVDD_MAX },
    Axis { name: "temperature", unit: " C", low: TEMPERATURE_MIN, high: TEMPERATURE_MAX },
    Axis { name: "p", unit: "", low: PROCESS_MIN, high: PROCESS_MAX },
];

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Point {
    pub vdd: f64,     // V
    pub iovdd: f64,   // V
    pub temp: f64,    // C
    pub process: f64, // -1 ss, +1 ff
}

impl Point {
    pub fn new(vdd: f64, iovdd: f64, temp: f64, process: f64) -> Point {
        Point { vdd, iovdd, temp, process }
    }

    pub fn coordinates(&self) -> [f64; 4] {
        [self.vdd, self.iovdd, self.temp, self.process]
    }

    /// A folder-safe name, such as `v1.2225_io3.3_t-40_p-1`.
    pub fn name(&self) -> String {
        format!("v{}_io{}_t{}_p{}", self.vdd, self.iovdd, self.temp, self.process)
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Half {
    Lower, // vdd 1.08 V to 1.365 V
    Upper, // vdd 1.365 V to 1.65 V
}

impl Half {
    pub const ALL: [Half; 2] = [Half::Lower, Half::Upper];

    /// The split face belongs to the lower half; a vdd outside the box takes the nearer half.
    pub fn of(point: &Point) -> Half {
        if point.vdd <= VDD_SPLIT { Half::Lower } else { Half::Upper }
    }

    pub fn name(self) -> &'static str {
        match self {
            Half::Lower => "lower",
            Half::Upper => "upper",
        }
    }

    /// The half's vdd levels: low end, centre, high end.
    pub fn vdd_levels(self) -> [f64; 3] {
        match self {
            Half::Lower => [VDD_MIN, VDD_LOWER_CENTRE, VDD_SPLIT],
            Half::Upper => [VDD_SPLIT, VDD_UPPER_CENTRE, VDD_MAX],
        }
    }

    fn levels(self) -> [[f64; 3]; 4] {
        [
            self.vdd_levels(),
            [IOVDD_MIN, IOVDD_CENTRE, IOVDD_MAX],
            [TEMPERATURE_MIN, TEMPERATURE_CENTRE, TEMPERATURE_MAX],
            [PROCESS_MIN, PROCESS_CENTRE, PROCESS_MAX],
        ]
    }

    fn point(self, index: [usize; 4]) -> Point {
        let levels = self.levels();
        Point::new(levels[0][index[0]], levels[1][index[1]], levels[2][index[2]], levels[3][index[3]])
    }
}

/// Each axis mapped linearly so that its range in the half runs from -1 to +1.
pub fn coded(point: &Point, half: Half) -> [f64; 4] {
    let levels = half.levels();
    let physical = point.coordinates();
    let mut result = [0.0; 4];
    for axis in 0..4 {
        let [low, centre, high] = levels[axis];
        result[axis] = (physical[axis] - centre) / ((high - low) / 2.0);
    }
    result
}

// RUNS

/// The 27 runs of a half: 16 factorial corners, 8 axial points, the centre and the two extra temperatures.
pub fn half_runs(half: Half) -> Vec<Point> {
    let mut runs = Vec::with_capacity(27);

    // factorial corners
    for corner in 0..16 {
        let index = [0, 1, 2, 3].map(|axis| if corner & (1 << axis) == 0 { 0 } else { 2 });
        runs.push(half.point(index));
    }

    // face-centred axial points
    for axis in 0..4 {
        for end in [0, 2] {
            let mut index = [1; 4];
            index[axis] = end;
            runs.push(half.point(index));
        }
    }

    // centre and extra temperatures
    let centre = half.point([1; 4]);
    runs.push(centre);
    for temp in EXTRA_TEMPERATURES {
        runs.push(Point { temp, ..centre });
    }
    runs
}

/// The 45 distinct runs of a cell: the lower half's 27, then the upper half's runs off the split face.
pub fn anchors() -> Vec<Point> {
    let mut runs = half_runs(Half::Lower);
    for point in half_runs(Half::Upper) {
        if !runs.contains(&point) {
            runs.push(point);
        }
    }
    runs
}

// UNSEEN CORNERS

/// The judged corners, none at an anchored level on any axis.
pub fn unseen() -> Vec<Point> {
    vec![
        Point::new(1.12, 3.15, -20.0, -0.5),
        Point::new(1.30, 3.45, 20.0, 0.5),
        Point::new(1.15, 3.55, 100.0, -0.8),
        Point::new(1.25, 3.05, 60.0, 0.7),
        Point::new(1.42, 3.10, 62.0, -0.7),
        Point::new(1.58, 3.50, 100.0, 0.3),
        Point::new(1.62, 3.05, -30.0, 0.8),
        Point::new(1.45, 3.40, -10.0, -0.4),
    ]
}

/// Corners outside the anchored box, flagged and not judged.
pub fn outside() -> Vec<Point> {
    vec![Point::new(1.25, 3.45, 150.0, 0.3), Point::new(1.70, 3.15, 60.0, -0.3)]
}

/// One message for each coordinate outside the anchored box; empty inside it.
pub fn flags(point: &Point) -> Vec<String> {
    let mut messages = Vec::new();
    for (axis, value) in AXES.iter().zip(point.coordinates()) {
        let range = format!("{}{unit} to {}{unit}", axis.low, axis.high, unit = axis.unit);
        if !value.is_finite() {
            messages.push(format!("{} {value} is not a finite number (anchored range {range})", axis.name));
        } else if value < axis.low || value > axis.high {
            messages.push(format!("{} {value}{} is outside the anchored range {range}", axis.name, axis.unit));
        }
    }
    messages
}

#[cfg(test)]
mod tests {
    use super::*;

    fn levels(points: &[Point], axis: usize) -> Vec<f64> {
        let mut values: Vec<f64> = points.iter().map(|point| point.coordinates()[axis]).collect();
        values.sort_by(f64::total_cmp);
        values.dedup();
        values
    }

    fn on_split_face(point: &Point) -> bool {
        point.vdd == VDD_SPLIT
    }

    #[test]
    fn each_half_has_27_runs_and_the_cell_45() {
        for half in Half::ALL {
            assert_eq!(half_runs(half).len(), 27, "{}", half.name());
        }
        let anchors = anchors();
        assert_eq!(anchors.len(), 45);

        let lower = half_runs(Half::Lower);
        let upper = half_runs(Half::Upper);
        let shared: Vec<&Point> = upper.iter().filter(|point| lower.contains(point)).collect();
        assert_eq!(shared.len(), 9);
        assert!(shared.iter().all(|point| on_split_face(point)));
    }

    #[test]
    fn anchor_names_are_unique_and_folder_safe() {
        let names: Vec<String> = anchors().iter().map(Point::name).collect();
        let mut distinct = names.clone();
        distinct.sort();
        distinct.dedup();
        assert_eq!(distinct.len(), names.len());
        for name in &names {
            assert!(name.chars().all(|c| c.is_ascii_alphanumeric() || "._-".contains(c)), "{name}");
        }
        assert_eq!(Point::new(1.2225, 3.3, -40.0, -1.0).name(), "v1.2225_io3.3_t-40_p-1");
        assert!(names.contains(&"v1.5075_io3.3_t42.5_p0".to_string()));
    }

    #[test]
    fn the_axes_have_their_levels() {
        let anchors = anchors();
        assert_eq!(levels(&anchors, 0), vec![1.08, 1.2225, 1.365, 1.5075, 1.65]);
        assert_eq!(levels(&anchors, 1), vec![3.0, 3.3, 3.6]);
        assert_eq!(levels(&anchors, 2), vec![-40.0, 0.0, 42.5, 85.0, 125.0]);
        assert_eq!(levels(&anchors, 3), vec![-1.0, 0.0, 1.0]);
    }

    #[test]
    fn each_half_codes_its_runs_to_the_unit_cube() {
        for half in Half::ALL {
            let runs = half_runs(half);
            let coded: Vec<[f64; 4]> = runs.iter().map(|point| coded(point, half)).collect();
            for (point, code) in runs.iter().zip(&coded) {
                assert!(Half::of(point) == half || on_split_face(point), "{}", point.name());
                for value in code {
                    let nearest = [-1.0, -0.5151515151515151, 0.0, 0.5151515151515151, 1.0].iter().map(|level| (value - level).abs()).fold(f64::INFINITY, f64::min);
                    assert!(nearest < 1e-12, "{} coded {code:?}", point.name());
                }
            }

            // factorial corners, then axial points, centre and extra temperatures
            assert!(coded[..16].iter().all(|code| code.iter().all(|value| (value.abs() - 1.0).abs() < 1e-12)));
            for (run, code) in coded[16..24].iter().enumerate() {
                let axis = run / 2;
                let end = if run % 2 == 0 { -1.0 } else { 1.0 };
                for (other, value) in code.iter().enumerate() {
                    let expected = if other == axis { end } else { 0.0 };
                    assert!((value - expected).abs() < 1e-12, "axial run {run}: {code:?}");
                }
            }
            assert!(coded[24].iter().all(|value| value.abs() < 1e-12));
            assert!((coded[25][2] + 42.5 / 82.5).abs() < 1e-12);
            assert!((coded[26][2] - 42.5 / 82.5).abs() < 1e-12);
        }
        let face = Point::new(VDD_SPLIT, 3.3, 42.5, 0.0);
        assert!((coded(&face, Half::Lower)[0] - 1.0).abs() < 1e-12);
        assert!((coded(&face, Half::Upper)[0] + 1.0).abs() < 1e-12);
    }

    #[test]
    fn the_split_face_belongs_to_the_lower_half() {
        let at = |vdd| Half::of(&Point::new(vdd, 3.3, 25.0, 0.0));
        assert_eq!(at(VDD_SPLIT), Half::Lower);
        assert_eq!(at(VDD_SPLIT + 1e-6), Half::Upper);
        assert_eq!(at(VDD_SPLIT - 1e-6), Half::Lower);
        assert_eq!(at(1.0), Half::Lower);
        assert_eq!(at(1.70), Half::Upper);
    }

    #[test]
    fn no_unseen_corner_sits_at_an_anchored_level() {
        let anchors = anchors();
        assert_eq!(unseen().len(), 8);
        for point in unseen() {
            assert!(flags(&point).is_empty(), "{}: {:?}", point.name(), flags(&point));
            for axis in 0..4 {
                for level in levels(&anchors, axis) {
                    assert!((point.coordinates()[axis] - level).abs() > 1e-9, "{} on axis {axis} at {level}", point.name());
                }
            }
        }
    }

    #[test]
    fn outside_corners_are_flagged() {
        let outside = outside();
        assert_eq!(outside.len(), 2);
        let temperature = flags(&outside[0]);
        assert_eq!(temperature.len(), 1);
        assert!(temperature[0].contains("temperature 150 C") && temperature[0].contains("-40 C to 125 C"), "{temperature:?}");
        let vdd = flags(&outside[1]);
        assert_eq!(vdd.len(), 1);
        assert!(vdd[0].contains("vdd 1.7 V") && vdd[0].contains("1.08 V to 1.65 V"), "{vdd:?}");
    }

    #[test]
    fn every_edge_of_the_box_is_flagged_just_past_and_not_just_inside() {
        let centre = [1.365, 3.3, 42.5, 0.0];
        let names = ["vdd", "iovdd", "temperature", "p"];
        for (axis, edges) in [(VDD_MIN, VDD_MAX), (IOVDD_MIN, IOVDD_MAX), (TEMPERATURE_MIN, TEMPERATURE_MAX), (PROCESS_MIN, PROCESS_MAX)].into_iter().enumerate() {
            for (edge, outward) in [(edges.0, -1.0), (edges.1, 1.0)] {
                let with = |value: f64| {
                    let mut coordinates = centre;
                    coordinates[axis] = value;
                    Point::new(coordinates[0], coordinates[1], coordinates[2], coordinates[3])
                };
                let past = flags(&with(edge + outward * 1e-6));
                assert_eq!(past.len(), 1, "{} past {edge}", names[axis]);
                assert!(past[0].starts_with(names[axis]), "{past:?}");
                assert!(flags(&with(edge - outward * 1e-6)).is_empty(), "{} inside {edge}", names[axis]);
                assert!(flags(&with(edge)).is_empty(), "{} at {edge}", names[axis]);
            }
        }
    }

    #[test]
    fn a_non_finite_coordinate_is_flagged() {
        let nan = flags(&Point::new(1.2, 3.3, f64::NAN, 0.0));
        assert_eq!(nan.len(), 1);
        assert!(nan[0].contains("temperature NaN is not a finite number"), "{nan:?}");
        assert_eq!(flags(&Point::new(f64::INFINITY, 3.3, 25.0, f64::NEG_INFINITY)).len(), 2);
    }
}
