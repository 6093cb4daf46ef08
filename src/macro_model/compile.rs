use std::ffi::OsStr;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use sha2::{Digest, Sha256};

const OPENVAF: &str = "openvaf";

// openvaf optimises large modules in time that grows much faster than their
// size (a module of 35 columns by 100 rows in six surfaces took over two
// minutes at its default level, 27 s without optimisation), so the library
// is built unoptimised, and for any x86-64 rather than this machine's CPU.
pub const OPTIONS: [&str; 4] = ["-O", "0", "--target_cpu", "generic"];
const ERROR_LINES: usize = 8;

// COMPILE

/// The OSDI library of a Verilog-A text, compiled by the openvaf on the PATH
/// and cached in `build/osdi/<key>.osdi`.
pub fn compile(build: &Path, name: &str, text: &str) -> Result<PathBuf, String> {
    let openvaf = find_openvaf(std::env::var_os("PATH").as_deref())?;
    compile_with(&openvaf, build, name, text)
}

/// As `compile`, with the openvaf binary given.
pub fn compile_with(openvaf: &Path, build: &Path, name: &str, text: &str) -> Result<PathBuf, String> {
    let binary = fs::read(openvaf).map_err(|error| format!("cannot read openvaf {}: {error}", openvaf.display()))?;
    let key = key(text, &binary);
    let folder = build.join("osdi");
    let library = folder.join(format!("{key}.osdi"));
    if library.is_file() {
        return Ok(library);
    }

    // scratch folder
    let scratch = folder.join(format!(".tmp-{key}-{}", std::process::id()));
    let _ = fs::remove_dir_all(&scratch);
    fs::create_dir_all(&scratch).map_err(|error| format!("cannot create {}: {error}", scratch.display()))?;
    let result = compile_in(openvaf, &scratch, name, text, &library);
    let _ = fs::remove_dir_all(&scratch);
    result.map(|()| library)
}

fn compile_in(openvaf: &Path, scratch: &Path, name: &str, text: &str, library: &Path) -> Result<(), String> {
    let source = scratch.join(format!("{name}.va"));
    let output = scratch.join(format!("{name}.osdi"));
    fs::write(&source, text).map_err(|error| format!("cannot write {}: {error}", source.display()))?;

    // openvaf
    let run = Command::new(openvaf)
        .args(OPTIONS)
        .arg(&source)
        .arg("-o")
        .arg(&output)
        .current_dir(scratch)
        .output()
        .map_err(|error| format!("cannot start openvaf {}: {error}", openvaf.display()))?;
    if !run.status.success() || !output.is_file() {
        let stderr = String::from_utf8_lossy(&run.stderr);
        let stdout = String::from_utf8_lossy(&run.stdout);
        return Err(format!(
            "openvaf could not compile {name} ({}): {}",
            run.status,
            first_errors(&format!("{stderr}\n{stdout}"))
        ));
    }

    // A rename within one folder is atomic, so a reader sees no library or a whole one.
    fs::rename(&output, library).map_err(|error| format!("cannot store {}: {error}", library.display()))
}

/// The openvaf binary on a search path, as the PATH variable gives it.
pub fn find_openvaf(path: Option<&OsStr>) -> Result<PathBuf, String> {
    let missing = || "openvaf is not on the PATH; the macro-model needs it".to_string();
    let path = path.ok_or_else(missing)?;
    std::env::split_paths(path)
        .filter(|folder| !folder.as_os_str().is_empty())
        .map(|folder| folder.join(OPENVAF))
        .find(|candidate| candidate.is_file())
        .ok_or_else(missing)
}

/// openvaf's own account of its version.
pub fn openvaf_version() -> Result<String, String> {
    let openvaf = find_openvaf(std::env::var_os("PATH").as_deref())?;
    let run = Command::new(&openvaf)
        .arg("--version")
        .output()
        .map_err(|error| format!("cannot start openvaf {}: {error}", openvaf.display()))?;
    if !run.status.success() {
        return Err(format!("openvaf --version failed ({})", run.status));
    }
    Ok(strip_colour(&String::from_utf8_lossy(&run.stdout)).trim().to_string())
}

// KEY AND MESSAGES

/// SHA-256 of the Verilog-A text, of the openvaf binary and of its options.
pub fn key(text: &str, openvaf: &[u8]) -> String {
    let mut hasher = Sha256::new();
    let options = OPTIONS.join(" ");
    for (label, data) in [("verilog-a", text.as_bytes()), ("openvaf", openvaf), ("options", options.as_bytes())] {
        hasher.update((label.len() as u64).to_le_bytes());
        hasher.update(label.as_bytes());
        hasher.update((data.len() as u64).to_le_bytes());
        hasher.update(data);
    }
    hasher.finalize().iter().map(|byte| format!("{byte:02x}")).collect()
}

/// The first lines of openvaf's report from its first error on, without colour codes.
fn first_errors(report: &str) -> String {
    let plain = strip_colour(report);
    let lines: Vec<&str> = plain.lines().filter(|line| !line.trim().is_empty()).collect();
    let start = lines.iter().position(|line| line.trim_start().starts_with("error")).unwrap_or(0);
    let shown: Vec<&str> = lines[start..].iter().take(ERROR_LINES).copied().collect();
    if shown.is_empty() {
        return "no message".to_string();
    }
    shown.join("\n")
}

fn strip_colour(text: &str) -> String {
    let mut plain = String::with_capacity(text.len());
    let mut characters = text.chars().peekable();
    while let Some(c) = characters.next() {
        if c != '\u{1b}' {
            plain.push(c);
            continue;
        }
        // an escape sequence runs from ESC [ to its final letter
        if characters.peek() == Some(&'[') {
            characters.next();
            for code in characters.by_ref() {
                if code.is_ascii_alphabetic() {
                    break;
                }
            }
        }
    }
    plain
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn colour_codes_are_stripped() {
        let report = "\u{1b}[0m\u{1b}[1m\u{1b}[31merror\u{1b}[0m\u{1b}[1m: reserved keyword 'above'\u{1b}[0m\n";
        assert_eq!(strip_colour(report), "error: reserved keyword 'above'\n");
        assert_eq!(strip_colour("plain"), "plain");
    }

    #[test]
    fn errors_start_at_the_first_error() {
        let report = "\u{1b}[32mnote\u{1b}[0m: one\n\nerror: two\n --> t.va:3\nerror: three\n";
        assert_eq!(first_errors(report), "error: two\n --> t.va:3\nerror: three");
        assert_eq!(first_errors("warning: only\n"), "warning: only");
        assert_eq!(first_errors("\n \n"), "no message");
        let long: String = (0..20).map(|index| format!("error: {index}\n")).collect();
        assert_eq!(first_errors(&long).lines().count(), ERROR_LINES);
    }

    #[test]
    fn key_follows_text_and_binary() {
        let base = key("module a; endmodule", b"openvaf 1");
        assert_eq!(base.len(), 64);
        assert_eq!(base, key("module a; endmodule", b"openvaf 1"));
        assert_ne!(base, key("module b; endmodule", b"openvaf 1"));
        assert_ne!(base, key("module a; endmodule", b"openvaf 2"));
        assert_ne!(key("ab", b"c"), key("a", b"bc"));
    }

    #[test]
    fn missing_openvaf_is_named() {
        let message = "openvaf is not on the PATH; the macro-model needs it";
        assert_eq!(find_openvaf(None).unwrap_err(), message);
        assert_eq!(find_openvaf(Some(OsStr::new(""))).unwrap_err(), message);
        assert_eq!(find_openvaf(Some(OsStr::new("/nonexistent/bin"))).unwrap_err(), message);
    }
}
