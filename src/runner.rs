use std::collections::HashSet;
use std::fmt;
use std::fs;
use std::io;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::Mutex;
use std::sync::atomic::{AtomicUsize, Ordering};

use rayon::prelude::*;
use sha2::{Digest, Sha256};

const ROOT_TOKEN: &str = "${PLIVET_ROOT}";
static RUNNERS: AtomicUsize = AtomicUsize::new(0);
const DECK: &str = "deck.sp";
const LOG: &str = "ngspice.log";
const SPICEINIT: &str = ".spiceinit";

// JOBS AND RESULTS

#[derive(Clone, Debug)]
pub struct Job {
    pub name: String,
    pub deck: String,
    pub outputs: Vec<Output>,
}

#[derive(Clone, Debug)]
pub struct Output {
    pub file: String,
    pub min_rows: usize,
}

#[derive(Clone, Debug)]
pub struct JobResult {
    pub dir: PathBuf,
    pub cached: bool,
}

#[derive(Clone, Debug)]
pub struct RunError {
    pub job: String,
    pub first_error: String,
}

impl fmt::Display for RunError {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        write!(formatter, "{}: {}", self.job, self.first_error)
    }
}

impl std::error::Error for RunError {}

#[derive(Clone, Debug)]
pub struct Settings {
    pub root: PathBuf,
    pub build: PathBuf,
    pub pdk_root: PathBuf,
    pub pdk: String,
    pub ngspice: Option<PathBuf>,
    pub threads: Option<usize>,
    pub spiceinit: Option<PathBuf>,
}

// RUNNER

pub struct Runner {
    settings: Settings,
    root: String,
    ngspice: PathBuf,
    ngspice_digest: Vec<u8>,
    spiceinit: String,
    osdi: Vec<(PathBuf, Vec<u8>)>,
    pool: rayon::ThreadPool,
    fresh: AtomicUsize,
    cached: AtomicUsize,
    main_folder: Mutex<()>,
    instance: usize, // keeps the main-thread run folders of two runners in one process apart
}

impl Runner {
    pub fn new(settings: Settings) -> Result<Runner, String> {
        if !settings.root.is_absolute() {
            return Err(format!(
                "project root {} must be an absolute path",
                settings.root.display()
            ));
        }
        let root = settings
            .root
            .to_string_lossy()
            .trim_end_matches('/')
            .to_string();

        // ngspice binary
        let ngspice = match &settings.ngspice {
            Some(path) => path.clone(),
            None => find_on_path("ngspice").ok_or("ngspice not found on PATH")?,
        };
        let ngspice_digest = digest_file(&ngspice)
            .map_err(|error| format!("cannot read ngspice {}: {error}", ngspice.display()))?;

        // .spiceinit and its osdi binaries
        let spiceinit_path = spiceinit_path(&settings);
        let spiceinit = fs::read_to_string(&spiceinit_path).map_err(|error| {
            format!(
                "cannot read .spiceinit {}: {error}",
                spiceinit_path.display()
            )
        })?;
        let mut osdi = Vec::new();
        for name in osdi_names(&spiceinit) {
            let path = PathBuf::from(expand_kit(&name, &settings));
            // The .spiceinit is copied into each run folder, so ngspice would look for a relative osdi path there.
            if !path.is_absolute() {
                return Err(format!(
                    "osdi path {name} in {} is not absolute",
                    spiceinit_path.display()
                ));
            }
            let digest = digest_file(&path).map_err(|error| {
                format!(
                    "cannot read osdi {} loaded by {}: {error}",
                    path.display(),
                    spiceinit_path.display()
                )
            })?;
            osdi.push((path, digest));
        }

        // worker pool
        let threads = match settings.threads {
            Some(count) => count.max(1),
            None => std::thread::available_parallelism().map_or(1, |count| count.get()),
        };
        let pool = rayon::ThreadPoolBuilder::new()
            .num_threads(threads)
            .thread_name(|index| format!("plivet-w{index}"))
            .build()
            .map_err(|error| format!("cannot start {threads} ngspice workers: {error}"))?;

        Ok(Runner {
            settings,
            root,
            ngspice,
            ngspice_digest,
            spiceinit,
            osdi,
            pool,
            fresh: AtomicUsize::new(0),
            cached: AtomicUsize::new(0),
            main_folder: Mutex::new(()),
            instance: RUNNERS.fetch_add(1, Ordering::SeqCst),
        })
    }

    pub fn key(&self, job: &Job) -> Result<String, String> {
        let mut hasher = Sha256::new();

        // deck
        let deck = tokenise(&job.deck, &self.root);
        feed(&mut hasher, "deck", deck.as_bytes());

        // included files
        let mut seen = HashSet::new();
        self.feed_includes(&mut hasher, &job.deck, None, &job.name, &mut seen)?;

        // libraries the deck loads
        self.feed_deck_osdi(&mut hasher, &job.deck, &job.name)?;

        // simulator setup
        feed(&mut hasher, "spiceinit", self.spiceinit.as_bytes());
        for (path, digest) in &self.osdi {
            feed(&mut hasher, "osdi path", path.to_string_lossy().as_bytes());
            feed(&mut hasher, "osdi", digest);
        }
        feed(&mut hasher, "ngspice", &self.ngspice_digest);

        // outputs
        feed(
            &mut hasher,
            "outputs",
            &(job.outputs.len() as u64).to_le_bytes(),
        );
        for output in &job.outputs {
            check_output_name(&output.file)?;
            feed(&mut hasher, "output", output.file.as_bytes());
            feed(
                &mut hasher,
                "min rows",
                &(output.min_rows as u64).to_le_bytes(),
            );
        }

        Ok(hex(&hasher.finalize()))
    }

    fn feed_includes(
        &self,
        hasher: &mut Sha256,
        text: &str,
        folder: Option<&Path>,
        from: &str,
        seen: &mut HashSet<PathBuf>,
    ) -> Result<(), String> {
        for name in include_names(text) {
            let path = match folder {
                _ if Path::new(&name).is_absolute() => PathBuf::from(&name),
                Some(folder) => folder.join(&name),
                None => {
                    return Err(format!(
                        "{from} includes {name} by a relative path; the deck runs in a scratch folder"
                    ));
                }
            };
            let identity = fs::canonicalize(&path)
                .map_err(|error| format!("{from} includes {}: {error}", path.display()))?;
            if !seen.insert(identity) {
                continue;
            }

            let contents = fs::read(&path)
                .map_err(|error| format!("{from} includes {}: {error}", path.display()))?;
            feed(
                hasher,
                "include path",
                tokenise(&path.to_string_lossy(), &self.root).as_bytes(),
            );
            feed(hasher, "include", &contents);

            let text = String::from_utf8_lossy(&contents);
            let source = path.display().to_string();
            self.feed_includes(hasher, &text, path.parent(), &source, seen)?;
        }
        Ok(())
    }

    fn feed_deck_osdi(&self, hasher: &mut Sha256, deck: &str, from: &str) -> Result<(), String> {
        for name in osdi_names(deck) {
            if !Path::new(&name).is_absolute() {
                return Err(format!(
                    "{from} loads {name} by a relative path; the deck runs in a scratch folder"
                ));
            }
            let contents =
                fs::read(&name).map_err(|error| format!("{from} loads {name}: {error}"))?;
            feed(hasher, "deck osdi path", tokenise(&name, &self.root).as_bytes());
            feed(hasher, "deck osdi", &contents);
        }
        Ok(())
    }

    pub fn run(&self, job: &Job) -> Result<JobResult, RunError> {
        let fail = |message: String| {
            eprintln!("[failed] {}: {message}", job.name);
            RunError {
                job: job.name.clone(),
                first_error: message,
            }
        };
        let key = self.key(job).map_err(fail)?;

        // cache hit
        let entry = self.settings.build.join("cache").join(&key);
        if entry.is_dir() {
            self.cached.fetch_add(1, Ordering::SeqCst);
            self.report("cached", &job.name);
            return Ok(JobResult {
                dir: entry,
                cached: true,
            });
        }

        // Calls from outside the pool share one folder, so they take turns.
        let _guard = self
            .pool
            .current_thread_index()
            .is_none()
            .then(|| self.main_folder.lock().unwrap_or_else(|poisoned| poisoned.into_inner()));
        let result = self.run_fresh(job, &key, &entry, &self.worker_folder());

        match result {
            Ok(()) => {
                self.fresh.fetch_add(1, Ordering::SeqCst);
                self.report("fresh", &job.name);
                Ok(JobResult {
                    dir: entry,
                    cached: false,
                })
            }
            Err(message) => Err(fail(message)),
        }
    }

    /// The run folder of the calling thread. The process id keeps two plivet
    /// processes on one build folder (signoff's corners) apart, and the runner's
    /// instance two runners of one process (two tests of one binary). The index
    /// comes from this pool, not rayon's global one, so a caller inside another
    /// pool can't share a folder.
    pub fn worker_folder(&self) -> PathBuf {
        let worker = match self.pool.current_thread_index() {
            Some(index) => format!("w{index}"),
            None => "w-main".to_string(),
        };
        self.settings.build.join("runs").join(format!("{}-r{}-{worker}", std::process::id(), self.instance))
    }

    fn run_fresh(&self, job: &Job, key: &str, entry: &Path, folder: &Path) -> Result<(), String> {
        // run folder
        clear_folder(folder)?;
        write(&folder.join(DECK), job.deck.as_bytes())?;
        write(&folder.join(SPICEINIT), self.spiceinit.as_bytes())?;

        // ngspice
        let log_path = folder.join(LOG);
        let log_file = fs::File::create(&log_path)
            .map_err(|error| format!("cannot create {}: {error}", log_path.display()))?;
        let log_copy = log_file
            .try_clone()
            .map_err(|error| format!("cannot share {}: {error}", log_path.display()))?;
        let status = Command::new(&self.ngspice)
            .arg("-b")
            .arg(DECK)
            .current_dir(&folder)
            .env("PDK", &self.settings.pdk)
            .env("PDK_ROOT", &self.settings.pdk_root)
            .stdin(Stdio::null())
            .stdout(log_file)
            .stderr(log_copy)
            .status()
            .map_err(|error| format!("cannot start {}: {error}", self.ngspice.display()))?;
        let log = String::from_utf8_lossy(&fs::read(&log_path).unwrap_or_default()).into_owned();

        // verdict
        let verdict = check_log(&log)
            .and_then(|()| match status.code() {
                Some(0) => Ok(()),
                Some(code) => Err(format!("exit status {code}")),
                None => Err(format!("ngspice stopped: {status}")),
            })
            .and_then(|()| check_outputs(&folder, &job.outputs));
        let failed_log = self
            .settings
            .build
            .join("failed")
            .join(format!("{}.log", job.name.replace('/', "_")));
        if let Err(message) = verdict {
            let saved = fs::create_dir_all(failed_log.parent().unwrap())
                .and_then(|()| fs::write(&failed_log, &log))
                .and_then(|()| fs::write(failed_log.with_extension("sp"), &job.deck));
            if let Err(error) = saved {
                eprintln!("cannot save {}: {error}", failed_log.display());
            }
            return Err(message);
        }

        // cache entry
        let cache = self.settings.build.join("cache");
        let worker = folder.file_name().map(|name| name.to_string_lossy().into_owned()).unwrap_or_default();
        let temporary = cache.join(format!(".tmp-{key}-{worker}"));
        clear_folder(&temporary)?;
        let files = job
            .outputs
            .iter()
            .map(|output| output.file.as_str())
            .chain([DECK, LOG]);
        for file in files {
            fs::copy(folder.join(file), temporary.join(file)).map_err(|error| {
                format!("cannot copy {file} into {}: {error}", temporary.display())
            })?;
        }
        // A duplicate job or a second build can finish the same key first; its entry is as good as ours.
        if let Err(error) = fs::rename(&temporary, entry) {
            let _ = fs::remove_dir_all(&temporary);
            if !entry.is_dir() {
                return Err(format!("cannot store {}: {error}", entry.display()));
            }
        }

        let _ = fs::remove_file(&failed_log);
        let _ = fs::remove_file(failed_log.with_extension("sp"));
        Ok(())
    }

    pub fn pool(&self) -> &rayon::ThreadPool {
        &self.pool
    }

    pub fn run_all(&self, jobs: &[Job]) -> Vec<Result<JobResult, RunError>> {
        self.pool
            .install(|| jobs.par_iter().map(|job| self.run(job)).collect())
    }

    pub fn progress(&self) -> (usize, usize) {
        (
            self.fresh.load(Ordering::SeqCst),
            self.cached.load(Ordering::SeqCst),
        )
    }

    fn report(&self, kind: &str, name: &str) {
        let (fresh, cached) = self.progress();
        eprintln!("[{kind}] {name} ({fresh} fresh, {cached} cached)");
    }
}

// CHECKS

pub fn check_log(log: &str) -> Result<(), String> {
    for line in log.split(['\n', '\r']) {
        let lower = line.trim().to_ascii_lowercase();
        if lower.contains("timestep too small")
            || lower.starts_with("error")
            || lower.contains("error:")
        {
            return Err(line.trim().to_string());
        }
    }
    Ok(())
}

fn check_outputs(folder: &Path, outputs: &[Output]) -> Result<(), String> {
    for output in outputs {
        let contents = match fs::read(folder.join(&output.file)) {
            Ok(contents) => contents,
            Err(error) if error.kind() == io::ErrorKind::NotFound => {
                return Err(format!("missing output {}", output.file));
            }
            Err(error) => return Err(format!("cannot read output {}: {error}", output.file)),
        };
        let rows = String::from_utf8_lossy(&contents)
            .lines()
            .filter(|line| !line.trim().is_empty())
            .count();
        if rows == 0 {
            return Err(format!("empty output {}", output.file));
        }
        if rows < output.min_rows {
            return Err(format!(
                "output {} has {rows} rows, expected at least {}",
                output.file, output.min_rows
            ));
        }
    }
    Ok(())
}

fn check_output_name(file: &str) -> Result<(), String> {
    let plain = !file.is_empty() && !file.contains('/') && file != "." && file != "..";
    if !plain || [DECK, LOG, SPICEINIT].contains(&file) {
        return Err(format!(
            "output {file:?} must be a plain file name other than {DECK}, {LOG} or {SPICEINIT}"
        ));
    }
    Ok(())
}

// DECK AND KIT TEXT

fn include_names(text: &str) -> Vec<String> {
    let mut names = Vec::new();
    for line in text.lines() {
        let line = line.trim();
        let (card, rest) = line.split_once(char::is_whitespace).unwrap_or((line, ""));
        let card = card.to_ascii_lowercase();
        let is_include = card.starts_with(".inc");
        if !is_include && card != ".lib" {
            continue;
        }
        let Some((name, after)) = first_argument(rest) else {
            continue;
        };

        // A .lib with one argument opens a section rather than including a file.
        if card == ".lib" && after.trim().is_empty() {
            continue;
        }
        names.push(name);
    }
    names
}

fn osdi_names(spiceinit: &str) -> Vec<String> {
    let mut names = Vec::new();
    for line in spiceinit.lines() {
        let line = line.trim();
        let (command, mut rest) = line.split_once(char::is_whitespace).unwrap_or((line, ""));
        let command = command.to_ascii_lowercase();
        if command != "osdi" && command != "pre_osdi" {
            continue;
        }
        while let Some((name, after)) = first_argument(rest) {
            names.push(name);
            rest = after;
        }
    }
    names
}

fn first_argument(text: &str) -> Option<(String, &str)> {
    let text = text.trim_start();
    let quote = text
        .chars()
        .next()
        .filter(|first| *first == '"' || *first == '\'');
    match quote {
        Some(quote) => {
            let inner = &text[1..];
            let end = inner.find(quote)?;
            Some((inner[..end].to_string(), &inner[end + 1..]))
        }
        None if text.is_empty() => None,
        None => {
            let end = text.find(char::is_whitespace).unwrap_or(text.len());
            Some((text[..end].to_string(), &text[end..]))
        }
    }
}

fn expand_kit(text: &str, settings: &Settings) -> String {
    let pdk_root = settings.pdk_root.to_string_lossy();
    text.replace("${PDK_ROOT}", &pdk_root)
        .replace("$PDK_ROOT", &pdk_root)
        .replace("${PDK}", &settings.pdk)
        .replace("$PDK", &settings.pdk)
}

fn tokenise(text: &str, root: &str) -> String {
    if root.is_empty() {
        return text.to_string();
    }
    let mut tokenised = String::with_capacity(text.len());
    let mut last = 0;
    for (at, _) in text.match_indices(root) {
        // Replace whole path prefixes only, so /work/main leaves /work/main2 alone.
        let before = text[..at].chars().next_back();
        let after = text[at + root.len()..].chars().next();
        if before.is_some_and(|c| is_name_char(c) || c == '/') || after.is_some_and(is_name_char) {
            continue;
        }
        tokenised.push_str(&text[last..at]);
        tokenised.push_str(ROOT_TOKEN);
        last = at + root.len();
    }
    tokenised.push_str(&text[last..]);
    tokenised
}

fn is_name_char(c: char) -> bool {
    c.is_alphanumeric() || c == '_' || c == '-' || c == '.'
}

fn spiceinit_path(settings: &Settings) -> PathBuf {
    match &settings.spiceinit {
        Some(path) => path.clone(),
        None => settings
            .pdk_root
            .join(&settings.pdk)
            .join("libs.tech/ngspice")
            .join(SPICEINIT),
    }
}

// FILES AND HASHING

fn find_on_path(program: &str) -> Option<PathBuf> {
    let path = std::env::var_os("PATH")?;
    std::env::split_paths(&path)
        .map(|folder| folder.join(program))
        .find(|candidate| candidate.is_file())
}

fn clear_folder(folder: &Path) -> Result<(), String> {
    match fs::remove_dir_all(folder) {
        Ok(()) => {}
        Err(error) if error.kind() == io::ErrorKind::NotFound => {}
        Err(error) => return Err(format!("cannot empty {}: {error}", folder.display())),
    }
    fs::create_dir_all(folder)
        .map_err(|error| format!("cannot create {}: {error}", folder.display()))
}

fn write(path: &Path, contents: &[u8]) -> Result<(), String> {
    fs::write(path, contents).map_err(|error| format!("cannot write {}: {error}", path.display()))
}

fn digest_file(path: &Path) -> io::Result<Vec<u8>> {
    Ok(Sha256::digest(fs::read(path)?).to_vec())
}

fn feed(hasher: &mut Sha256, label: &str, data: &[u8]) {
    hasher.update((label.len() as u64).to_le_bytes());
    hasher.update(label.as_bytes());
    hasher.update((data.len() as u64).to_le_bytes());
    hasher.update(data);
}

fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|byte| format!("{byte:02x}")).collect()
}
