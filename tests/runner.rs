use std::fs;
use std::path::{Path, PathBuf};

use plivet::runner::{Job, Output, Runner, Settings, check_log};

// HELPERS

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR"))
        .join("runner")
        .join(name);
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

fn write(path: &Path, contents: &str) {
    fs::create_dir_all(path.parent().unwrap()).unwrap();
    fs::write(path, contents).unwrap();
}

fn flip_byte(path: &Path) {
    let mut bytes = fs::read(path).unwrap();
    bytes[0] ^= 1;
    fs::write(path, bytes).unwrap();
}

/// A kit with a .spiceinit loading one small fake osdi, and a fake ngspice, so keys need no install.
fn fake_kit(folder: &Path) -> Settings {
    let pdk_root = folder.join("pdk");
    write(
        &folder.join("spiceinit"),
        "* fake kit\nosdi  '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'\n",
    );
    write(
        &pdk_root.join("ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi"),
        "fake osdi",
    );
    write(&folder.join("bin/ngspice"), "fake ngspice");
    Settings {
        root: folder.join("root"),
        build: folder.join("build"),
        pdk_root,
        pdk: "ihp-sg13g2".to_string(),
        ngspice: Some(folder.join("bin/ngspice")),
        threads: Some(1),
        spiceinit: Some(folder.join("spiceinit")),
    }
}

fn job(name: &str, deck: String, output: &str, min_rows: usize) -> Job {
    Job {
        name: name.to_string(),
        deck,
        outputs: vec![Output {
            file: output.to_string(),
            min_rows,
        }],
    }
}

fn real_settings(folder: &Path) -> Settings {
    let pdk_root = std::env::var_os("PDK_ROOT").map_or(PathBuf::from("/opt/pdk"), PathBuf::from);
    Settings {
        root: folder.to_path_buf(),
        build: folder.join("build"),
        pdk_root,
        pdk: "ihp-sg13g2".to_string(),
        ngspice: None,
        threads: Some(2),
        spiceinit: None,
    }
}

// CACHE KEY

#[test]
fn key_is_the_same_under_two_roots() {
    let folder = scratch("two_roots");
    let mut keys = Vec::new();
    for name in ["first", "second"] {
        let mut settings = fake_kit(&folder);
        settings.root = folder.join(name);
        write(
            &settings.root.join("spice/pad.lib"),
            ".subckt pad a\n.ends\n",
        );
        let deck = format!(".include {}/spice/pad.lib\n.end\n", settings.root.display());
        let runner = Runner::new(settings).unwrap();
        keys.push(runner.key(&job("pad", deck, "out.txt", 1)).unwrap());
    }
    assert_eq!(keys[0], keys[1]);
    assert_eq!(keys[0].len(), 64);

    let settings = fake_kit(&folder);
    let root = folder.join("second");
    let runner = Runner::new(Settings {
        root: root.clone(),
        ..settings
    })
    .unwrap();
    let deck = format!(".include {}/spice/pad.lib\n.End\n", root.display());
    assert_ne!(
        runner.key(&job("pad", deck, "out.txt", 1)).unwrap(),
        keys[0]
    );
}

#[test]
fn key_follows_the_osdi_binaries() {
    let folder = scratch("osdi");
    let settings = fake_kit(&folder);
    let osdi = settings
        .pdk_root
        .join("ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi");
    let divider = job("divider", "r1 a 0 1k\n.end\n".to_string(), "out.txt", 1);

    let before = Runner::new(settings.clone())
        .unwrap()
        .key(&divider)
        .unwrap();
    flip_byte(&osdi);
    let after = Runner::new(settings.clone())
        .unwrap()
        .key(&divider)
        .unwrap();
    assert_ne!(before, after);

    fs::remove_file(&osdi).unwrap();
    let error = Runner::new(settings).err().unwrap();
    assert!(error.contains("psp103.osdi"), "{error}");
}

#[test]
fn key_follows_the_deck_osdi_libraries() {
    let folder = scratch("deck_osdi");
    let settings = fake_kit(&folder);
    let kit_osdi = real_settings(&folder)
        .pdk_root
        .join("ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi");
    let library = folder.join("build/osdi/module.osdi");
    fs::create_dir_all(library.parent().unwrap()).unwrap();
    fs::copy(&kit_osdi, &library).unwrap();
    let deck = format!(
        "* macro\n.control\npre_osdi {}\n.endc\nr1 a 0 1k\n.end\n",
        library.display()
    );
    let macro_job = job("macro", deck, "out.txt", 1);
    let runner = Runner::new(settings).unwrap();

    let before = runner.key(&macro_job).unwrap();
    assert_eq!(runner.key(&macro_job).unwrap(), before);
    flip_byte(&library);
    assert_ne!(runner.key(&macro_job).unwrap(), before);

    let relative = job(
        "relative",
        ".control\npre_osdi build/osdi/module.osdi\n.endc\n.end\n".to_string(),
        "out.txt",
        1,
    );
    let error = runner.key(&relative).unwrap_err();
    assert!(error.contains("relative path"), "{error}");

    fs::remove_file(&library).unwrap();
    let error = runner.key(&macro_job).unwrap_err();
    assert!(error.contains("module.osdi"), "{error}");
}

#[test]
fn key_follows_nested_includes() {
    let folder = scratch("nested");
    let settings = fake_kit(&folder);
    let models = folder.join("models");
    write(
        &models.join("corner.lib"),
        ".LIB mos_tt\n  .include \"inner/mod.lib\"\n.ENDL mos_tt\n",
    );
    write(&models.join("inner/mod.lib"), ".INC params.lib\n");
    write(&models.join("inner/params.lib"), ".param w=1u\n");
    let deck = format!(".lib '{}/corner.lib' mos_tt\n.end\n", models.display());
    let pad = job("pad", deck, "out.txt", 1);
    let runner = Runner::new(settings).unwrap();

    let before = runner.key(&pad).unwrap();
    flip_byte(&models.join("inner/params.lib"));
    assert_ne!(runner.key(&pad).unwrap(), before);

    fs::remove_file(models.join("inner/params.lib")).unwrap();
    let error = runner.key(&pad).unwrap_err();
    assert!(error.contains("params.lib"), "{error}");
}

#[test]
fn key_reads_the_kit_libraries() {
    let folder = scratch("kit");
    let settings = real_settings(&folder);
    let kit = settings.pdk_root.join("ihp-sg13g2");
    let deck = format!(
        ".lib {0}/cornerMOSlv.lib mos_tt\n.lib {0}/cornerMOShv.lib mos_ss\n.lib {0}/cornerRES.lib res_wcs\n\
         .lib \"{0}/cornerDIO.lib\" dio_tt\n.include {1}/sg13g2_io.spi\n.end\n",
        kit.join("libs.tech/ngspice/models").display(),
        kit.join("libs.ref/sg13g2_io/spice").display()
    );
    let runner = Runner::new(settings).unwrap();
    runner.key(&job("kit", deck, "out.txt", 1)).unwrap();
}

// LOG RULE

#[test]
fn check_log_flags_failed_runs() {
    let cases = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/runner");
    let read = |name: &str| fs::read_to_string(cases.join(name)).unwrap();

    let timestep = check_log(&read("timestep_too_small.log")).unwrap_err();
    assert!(
        timestep.starts_with("doAnalyses: TRAN:  Timestep too small"),
        "{timestep}"
    );

    let subckt = check_log(&read("unknown_subckt.log")).unwrap_err();
    assert_eq!(subckt, "Error: unknown subckt: x1 a b nosuch");

    assert_eq!(
        check_log("Warning: gmin\n  ERROR: singular matrix\n"),
        Err("ERROR: singular matrix".to_string())
    );
    assert_eq!(
        check_log("Note: gmin stepping\n  Error in model pmos, level 103\n"),
        Err("Error in model pmos, level 103".to_string())
    );
    assert_eq!(check_log(&read("clean_pad_dc.log")), Ok(()));
}

// NGSPICE RUNS

#[test]
fn divider_runs_once_then_hits_the_cache() {
    let folder = scratch("divider");
    let runner = Runner::new(real_settings(&folder)).unwrap();
    let deck = "* divider\nv1 in 0 1\nr1 in mid 1k\nr2 mid 0 1k\n.control\ndc v1 0 1 0.25\nwrdata divider.txt v(mid)\n.endc\n.end\n";
    let divider = job("divider/typ/dc", deck.to_string(), "divider.txt", 5);

    let first = runner.run(&divider).unwrap();
    assert!(!first.cached);
    let rows = fs::read_to_string(first.dir.join("divider.txt")).unwrap();
    assert_eq!(rows.lines().count(), 5);
    assert!(first.dir.join("deck.sp").is_file() && first.dir.join("ngspice.log").is_file());

    let second = runner.run(&divider).unwrap();
    assert!(second.cached);
    assert_eq!(second.dir, first.dir);
    assert_eq!(runner.progress(), (1, 1));

    let silent = job("divider/typ/silent", deck.to_string(), "never.txt", 1);
    let short = job("divider/typ/short", deck.to_string(), "divider.txt", 6);
    let results = runner.run_all(&[silent, divider, short]);
    let error = results[0].as_ref().unwrap_err();
    assert_eq!(
        error.to_string(),
        "divider/typ/silent: missing output never.txt"
    );
    assert!(folder.join("build/failed/divider_typ_silent.log").is_file());
    assert!(results[1].as_ref().unwrap().cached);
    assert!(
        results[2]
            .as_ref()
            .unwrap_err()
            .first_error
            .contains("5 rows")
    );
}

#[test]
fn two_runners_of_one_process_give_their_workers_their_own_folders() {
    // both pools have a worker 0, and two tests of one binary run them at once
    let folder = scratch("two_runner_workers");
    let first = Runner::new(real_settings(&folder)).unwrap();
    let second = Runner::new(real_settings(&folder)).unwrap();
    let inside = |runner: &Runner| runner.pool().install(|| runner.worker_folder());
    assert_ne!(inside(&first), inside(&second));
    assert_ne!(first.worker_folder(), second.worker_folder());
    assert_ne!(inside(&first), first.worker_folder());
}

#[test]
fn two_runners_of_one_process_run_fresh_decks_at_once_in_their_own_folders() {
    // each runner's main-thread folder is its own, so two tests of one binary
    // that run fresh decks at the same moment never write into one folder
    let folder = scratch("two_runners");
    let decks: Vec<String> = (0..2)
        .map(|index| format!("* divider {index}\nv1 a 0 1\nr1 a b 1k\nr2 b 0 {}k\n.control\nop\nwrdata out.txt v(b)\n.endc\n.end\n", index + 1))
        .collect();
    let handles: Vec<_> = decks
        .into_iter()
        .enumerate()
        .map(|(index, deck)| {
            let settings = real_settings(&folder);
            std::thread::spawn(move || {
                let runner = Runner::new(settings).unwrap();
                let result = runner.run(&job(&format!("divider{index}"), deck, "out.txt", 1)).unwrap();
                fs::read_to_string(result.dir.join("out.txt")).unwrap()
            })
        })
        .collect();
    let outputs: Vec<String> = handles.into_iter().map(|handle| handle.join().unwrap()).collect();
    let value = |text: &str| text.split_whitespace().nth(1).unwrap().parse::<f64>().unwrap();
    assert!((value(&outputs[0]) - 0.5).abs() < 1e-9, "{}", outputs[0]);
    assert!((value(&outputs[1]) - 2.0 / 3.0).abs() < 1e-9, "{}", outputs[1]);
}
