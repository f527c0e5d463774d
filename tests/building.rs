use std::ffi::OsStr;
use std::os::unix::ffi::OsStrExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases")
        .join(format!("{name}.tile"))
}

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR"))
        .join("building")
        .join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn views(out: &Path, cell: &str) -> Vec<PathBuf> {
    vec![
        out.join("gds").join(format!("{cell}.gds")),
        out.join("spice").join(format!("{cell}.spice")),
        out.join("lef").join(format!("{cell}.lef")),
    ]
}

fn assert_no_views(out: &Path, cell: &str) {
    for path in views(out, cell) {
        assert!(!path.exists(), "{} was left behind", path.display());
    }
}

fn assert_all_views(out: &Path, cell: &str) {
    for path in views(out, cell) {
        assert!(path.exists(), "{} was not written", path.display());
    }
}

fn gatil(out: &Path, cases: &[&str]) -> Output {
    let paths: Vec<PathBuf> = cases.iter().map(|name| case(name)).collect();
    gatil_paths(out, &paths)
}

fn gatil_paths(out: &Path, paths: &[PathBuf]) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_gatil"));
    command.arg("build").arg("--out").arg(out);
    command.args(paths);
    command.output().unwrap()
}

// stand-ins for the views of an earlier build
fn earlier_views(out: &Path, cell: &str) {
    for path in views(out, cell) {
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        std::fs::write(&path, "earlier build\n").unwrap();
    }
}

fn pattern_text(cell: &str, w: &str, rows: &[String]) -> String {
    let mut text =
        format!("cell {cell}\ndevice nfet_01v8 w={w} l=0.15\nunit A d=a g=g s=s\nrows\n");
    for row in rows {
        text += &format!("  {row}\n");
    }
    text
}

fn refused_path(out: &Path, path: &Path) -> String {
    match gatil::build(path, out) {
        Ok(summary) => panic!("{} was built: {summary}", path.display()),
        Err(message) => message,
    }
}

fn refused(out: &Path, name: &str) -> String {
    refused_path(out, &case(name))
}

fn library_tile(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tiles")
        .join(format!("{name}.tile"))
}

// the case at a bound builds all three views, and the case one step past leaves none of them
fn at_and_past(folder: &str, cell: &str, at: &str, past: &str, ending: &str) {
    let out = scratch(folder);
    gatil::build(&case(at), &out).unwrap();
    assert_all_views(&out, cell);

    let message = refused(&out, past);
    assert!(message.ends_with(ending), "{message}");
    assert_no_views(&out, cell);
}

#[test]
fn a_width_one_step_past_the_maximum_is_refused_and_the_maximum_builds() {
    at_and_past(
        "width",
        "wide",
        "w_maximum",
        "w_over_maximum",
        "w_over_maximum.tile:2: w=1000.005 is over the maximum of 1000 um for nfet_01v8",
    );
}

#[test]
fn the_sizes_that_wrapped_coordinates_are_refused() {
    for (line, message) in [
        (
            "device nfet_01v8 w=3000000 l=0.25",
            "w=3000000 is over the maximum of 1000 um",
        ),
        (
            "device nfet_01v8 w=1 l=5000000",
            "l=5000000 is over the maximum of 20 um",
        ),
    ] {
        let text = format!("cell huge\n{line}\nunit A d=a g=g s=s\nrows\n  A\n");
        let error = gatil::reader::parse_tile("huge.tile", &text).unwrap_err();
        assert_eq!(error.line, 2, "{error}");
        assert!(error.message.starts_with(message), "{error}");
    }
}

#[test]
fn a_length_one_step_past_the_maximum_is_refused_and_the_maximum_builds() {
    at_and_past(
        "length",
        "long",
        "l_maximum",
        "l_over_maximum",
        "l_over_maximum.tile:2: l=20.005 is over the maximum of 20 um for nfet_01v8",
    );
}

#[test]
fn a_width_past_the_integer_range_is_refused_not_wrapped() {
    let out = scratch("wrapped");
    let message = refused(&out, "w_out_of_range");
    assert!(message.contains(":2: garbled line: w:"), "{message}");
    assert!(message.contains("out of range"), "{message}");
    assert_no_views(&out, "wrapped");
}

#[test]
fn a_cell_over_the_size_limit_leaves_no_view_of_this_or_an_earlier_build() {
    let out = scratch("over_limit");
    gatil::build(&case("over_limit_earlier"), &out).unwrap();
    assert_all_views(&out, "over_limit");

    let message = refused(&out, "over_limit");
    assert!(message.contains("over the 50000-byte limit"), "{message}");
    assert_no_views(&out, "over_limit");
}

#[test]
fn a_ring_cell_at_the_extent_bound_builds_and_one_step_past_is_refused() {
    let out = scratch("extent");
    let summary = gatil::build(&case("ring_at_extent_bound"), &out).unwrap();
    assert!(summary.starts_with("ring_at_bound: ring"), "{summary}");
    let lef = std::fs::read_to_string(out.join("lef/ring_at_bound.lef")).unwrap();
    assert!(lef.contains("SIZE 10000 BY 11.07"), "{lef}");

    let message = refused(&out, "ring_past_extent_bound");
    assert!(
        message.ends_with(
            "ring_past_bound is 10000.005 by 11.07 um, over the 10000 um bound on a cell's side"
        ),
        "{message}"
    );
    assert_no_views(&out, "ring_past_bound");

    let message = refused(&out, "ring_inner_past_bound");
    assert!(
        message.ends_with(":2: inner=10x10000.005 is over the 10000 um bound on a cell's side"),
        "{message}"
    );
}

#[test]
fn two_descriptions_of_one_cell_are_refused_in_either_order() {
    for (first, second) in [
        ("same_cell_a", "same_cell_b"),
        ("same_cell_b", "same_cell_a"),
    ] {
        let out = scratch(&format!("twin_{first}"));
        gatil::build(&case("same_cell_a"), &out).unwrap();
        assert_all_views(&out, "twin");

        let output = gatil(&out, &[first, "minimum", second]);
        assert_eq!(output.status.code(), Some(1), "{first} then {second}");
        let errors = String::from_utf8(output.stderr).unwrap();
        for (file, line, other, other_line) in [
            ("same_cell_a", 1, "same_cell_b", 3),
            ("same_cell_b", 3, "same_cell_a", 1),
        ] {
            let expected = format!(
                "{}:{line}: cell twin is also given by {}:{other_line}",
                case(file).display(),
                case(other).display()
            );
            assert!(
                errors.contains(&expected),
                "{first} then {second}: {errors}"
            );
        }
        assert_no_views(&out, "twin");

        // the other description in the same call is still built
        assert_all_views(&out, "case_minimum");
    }
}

#[test]
fn a_refused_build_exits_non_zero_and_a_good_one_zero() {
    let out = scratch("status");
    for name in [
        "w_over_maximum",
        "l_over_maximum",
        "over_limit",
        "ring_past_extent_bound",
    ] {
        let output = gatil(&out, &[name]);
        assert_eq!(output.status.code(), Some(1), "{name}");
        assert!(output.stdout.is_empty(), "{name}");
        assert!(
            String::from_utf8(output.stderr)
                .unwrap()
                .starts_with("gatil: "),
            "{name}"
        );
    }
    let output = gatil(&out, &["minimum"]);
    assert_eq!(output.status.code(), Some(0));
    assert_all_views(&out, "case_minimum");
}

#[test]
fn cell_names_that_differ_only_in_case_are_refused_in_either_order() {
    for (first, second) in [
        ("cell_case_upper", "cell_case_lower"),
        ("cell_case_lower", "cell_case_upper"),
    ] {
        let out = scratch(&format!("case_{first}"));
        let output = gatil(&out, &[first, second]);
        assert_eq!(output.status.code(), Some(1), "{first} then {second}");
        let errors = String::from_utf8(output.stderr).unwrap();
        assert!(
            errors.contains("cell Pair_case is also given by"),
            "{errors}"
        );
        assert!(
            errors.contains("cell pair_case is also given by"),
            "{errors}"
        );
        assert_no_views(&out, "Pair_case");
        assert_no_views(&out, "pair_case");
    }
}

#[test]
fn a_duplicate_behind_a_line_that_is_not_utf8_is_refused() {
    let out = scratch("twin_latin1");
    let output = gatil(&out, &["same_cell_latin1", "same_cell_a"]);
    assert_eq!(output.status.code(), Some(1));
    let errors = String::from_utf8(output.stderr).unwrap();
    assert!(
        errors.contains(&format!(
            "{}:1: cell twin is also given by {}:1",
            case("same_cell_a").display(),
            case("same_cell_latin1").display()
        )),
        "{errors}"
    );
    assert_no_views(&out, "twin");
}

#[test]
fn a_refused_description_removes_the_views_of_its_first_cell_line_only() {
    let out = scratch("two_cell_lines");
    let pair_small = library_tile("pair_small");
    gatil::build(&pair_small, &out).unwrap();
    earlier_views(&out, "copied_pair");

    let message = refused(&out, "two_cell_lines");
    assert!(
        message.ends_with(":2: garbled line: cell given twice"),
        "{message}"
    );
    assert_no_views(&out, "copied_pair");
    assert_all_views(&out, "pair_small");
}

#[test]
fn a_garbled_first_cell_line_names_no_cell() {
    let out = scratch("garbled_cell_line");
    let pair_small = library_tile("pair_small");
    gatil::build(&pair_small, &out).unwrap();
    let message = refused(&out, "garbled_cell_line_above_copy");
    assert!(
        message.ends_with(":1: garbled line: 'pair-copy' is not a cell name"),
        "{message}"
    );
    assert_all_views(&out, "pair_small");

    let output = gatil_paths(&out, &[case("garbled_cell_line_above_copy"), pair_small]);
    assert_eq!(output.status.code(), Some(1));
    assert!(String::from_utf8(output.stdout)
        .unwrap()
        .starts_with("pair_small: "));
    assert_all_views(&out, "pair_small");
}

#[test]
fn a_description_refused_before_its_cell_is_read_still_removes_that_cell() {
    for (name, cell, ending) in [
        (
            "cell_line_extra_word",
            "extra_word",
            ":1: garbled line: cell takes one name",
        ),
        (
            "latin1_comment",
            "latin1_comment",
            "latin1_comment.tile:2: a byte that is not UTF-8 text",
        ),
    ] {
        let out = scratch(name);
        earlier_views(&out, cell);
        let message = refused(&out, name);
        assert!(message.ends_with(ending), "{name}: {message}");
        assert_no_views(&out, cell);
    }
}

#[test]
fn every_view_that_can_be_removed_is_removed() {
    let out = scratch("blocked");
    gatil::build(&case("minimum"), &out).unwrap();
    std::fs::remove_dir_all(out.join("gds")).unwrap();
    std::fs::write(out.join("gds"), "a file where the folder was\n").unwrap();

    let message = refused(&out, "minimum");
    assert!(
        message.contains("gds/case_minimum.gds: cannot remove"),
        "{message}"
    );
    assert!(!out.join("spice/case_minimum.spice").exists());
    assert!(!out.join("lef/case_minimum.lef").exists());
}

#[test]
fn a_path_that_is_not_utf8_builds() {
    let out = scratch("latin1_path");
    let path = out.join(OsStr::from_bytes(b"minimum_\xe9.tile"));
    std::fs::copy(case("minimum"), &path).unwrap();
    let output = gatil_paths(&out.join("views"), &[path]);
    assert_eq!(output.status.code(), Some(0), "{output:?}");
    assert_all_views(&out.join("views"), "case_minimum");
}

#[test]
fn patterns_past_the_bounds_are_refused_before_they_are_drawn() {
    let out = scratch("early");
    let square: Vec<String> = (0..300).map(|_| "A".repeat(300)).collect();
    let long_row = vec![format!("A{}A", ".".repeat(99_998))];
    let longer_row = vec![format!("A{}A", ".".repeat(999_998))];
    let mut tall: Vec<String> = vec![".".to_string(); 70_000];
    tall[0] = "A".to_string();
    tall[69_999] = "A".to_string();
    for (cell, w, rows, ending) in [
        ("square", "1", &square, ":1: 90000 fingers write at least 5760000 bytes of GDS, over the 50000-byte limit"),
        ("long_row", "1", &long_row, ":1: 100000 sites in a row span at least 15000 um, over the 10000 um bound on a cell's side"),
        ("longer_row", "1", &longer_row, "longer_row.tile: holds more than 1000000 bytes, the most a description may hold"),
        ("tall", "0.42", &tall, ":1: 70000 rows span at least 29400 um, over the 10000 um bound on a cell's side"),
    ] {
        let path = out.join(format!("{cell}.tile"));
        std::fs::write(&path, pattern_text(cell, w, rows)).unwrap();
        let message = refused_path(&out, &path);
        assert!(message.ends_with(ending), "{cell}: {message}");
        assert_no_views(&out, cell);
    }
}

#[test]
fn a_file_named_twice_is_built_once() {
    let out = scratch("named_twice");
    let path = case("minimum");
    let written_again = path.parent().unwrap().join(".").join("minimum.tile");
    let linked = out.join("linked.tile");
    std::fs::hard_link(&path, &linked).unwrap();
    let output = gatil_paths(&out, &[path.clone(), written_again, linked, path]);
    assert_eq!(output.status.code(), Some(0), "{output:?}");
    let summaries = String::from_utf8(output.stdout).unwrap();
    assert_eq!(summaries.lines().count(), 1, "{summaries}");
    assert_all_views(&out, "case_minimum");
}

#[test]
fn a_ring_one_step_under_the_least_inner_size_is_refused_and_the_least_builds() {
    for (kind, ending) in [
        (
            "ptap",
            "inner width=0.625 is under the kit's minimum of 0.63 um for a ring",
        ),
        (
            "nwell",
            "inner height=0.625 is under the kit's minimum of 0.63 um for a ring",
        ),
        (
            "ntap",
            "inner height=1.695 is under 1.7 um, the least at which its n-well's inner edges keep the 1.27 um spacing of nwell.2a, for an ntap ring",
        ),
    ] {
        at_and_past(
            &format!("least_{kind}"),
            &format!("{kind}_least"),
            &format!("{kind}_ring_minimum"),
            &format!("{kind}_ring_under_minimum"),
            &format!("{kind}_ring_under_minimum.tile:2: {ending}"),
        );
    }
}

#[test]
fn the_rings_at_the_least_inner_size_are_closed() {
    let out = scratch("least_closed");
    for kind in ["ptap", "nwell", "ntap"] {
        gatil::build(&case(&format!("{kind}_ring_minimum")), &out).unwrap();
        let cell = format!("{kind}_least");
        let report = gatil::rings::check_file(&out.join(format!("gds/{cell}.gds")), &cell).unwrap();
        assert!(report.passed(), "{}", report.last_line());
    }
}

#[test]
fn a_cell_name_past_the_bound_is_refused_at_its_line_and_the_bound_builds() {
    let out = scratch("name_length");
    gatil::build(&case("cell_name_at_bound"), &out).unwrap();
    assert_all_views(&out, &"a".repeat(32));

    for (name, letter, length) in [
        ("cell_name_past_bound", "b", 33),
        ("cell_name_too_long_for_a_file", "c", 250),
    ] {
        let message = refused(&out, name);
        let ending = format!(
            "{name}.tile:1: cell name {} is {length} characters, over the 32 of a GDS structure name",
            letter.repeat(length)
        );
        assert!(message.ends_with(&ending), "{message}");
        assert_eq!(message.lines().count(), 1, "{message}");
    }
}

#[test]
fn a_rebuilt_cell_removes_views_whose_names_differ_only_in_case() {
    for (first, second, gone, kept) in [
        (
            "cell_case_upper",
            "cell_case_lower",
            "Pair_case",
            "pair_case",
        ),
        (
            "cell_case_lower",
            "cell_case_upper",
            "pair_case",
            "Pair_case",
        ),
    ] {
        let out = scratch(&format!("rebuilt_{first}"));
        gatil::build(&case(first), &out).unwrap();
        assert_all_views(&out, gone);
        gatil::build(&case(second), &out).unwrap();
        assert_no_views(&out, gone);
        assert_all_views(&out, kept);
    }
}

#[test]
fn a_refused_cell_removes_views_whose_names_differ_only_in_case() {
    let out = scratch("refused_case");
    gatil::build(&case("cell_case_upper"), &out).unwrap();
    assert_all_views(&out, "Pair_case");

    let message = refused(&out, "cell_case_lower_refused");
    assert!(
        message.ends_with(":6: letter C has no unit line"),
        "{message}"
    );
    assert_no_views(&out, "Pair_case");
    assert_no_views(&out, "pair_case");
}

#[test]
fn a_mirror_with_shorted_end_dummies_builds_with_both_dummies_in_its_netlist() {
    let out = scratch("mirror_shorted");
    let summary = gatil::build(&case("mirror_shorted_dummies"), &out).unwrap();
    assert!(
        summary.starts_with("mirror_shorted: 12 fingers"),
        "{summary}"
    );
    let netlist = std::fs::read_to_string(out.join("spice/mirror_shorted.spice")).unwrap();
    for name in ["XD1", "XD2"] {
        let line = format!("{name} vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5\n");
        assert!(netlist.contains(&line), "{netlist}");
    }
    let report =
        gatil::rings::check_file(&out.join("gds/mirror_shorted.gds"), "mirror_shorted").unwrap();
    assert!(report.passed(), "{}", report.last_line());
}

#[test]
fn an_out_that_is_a_file_is_refused_once_before_any_description_is_read() {
    let folder = scratch("out_file");
    let file = folder.join("a_file");
    std::fs::write(&file, "not a folder\n").unwrap();
    // the second description does not exist: it is never read
    let output = gatil_paths(
        &file,
        &[case("minimum"), folder.join("no_such_description.tile")],
    );
    assert_eq!(output.status.code(), Some(2));
    let errors = String::from_utf8(output.stderr).unwrap();
    assert_eq!(
        errors,
        format!("gatil: --out {}: not a folder\n", file.display())
    );
    assert!(output.stdout.is_empty());

    // a folder that cannot be made under that file is refused the same way
    let output = gatil_paths(&file.join("views"), &[case("minimum")]);
    assert_eq!(output.status.code(), Some(2));
    let errors = String::from_utf8(output.stderr).unwrap();
    assert!(errors.starts_with("gatil: --out "), "{errors}");
    assert!(errors.contains("cannot make the folder"), "{errors}");
    assert_eq!(errors.lines().count(), 1, "{errors}");
}

#[test]
fn help_prints_the_usage_on_standard_output_and_exits_zero() {
    for word in ["--help", "-h", "help"] {
        let output = Command::new(env!("CARGO_BIN_EXE_gatil"))
            .arg(word)
            .output()
            .unwrap();
        assert_eq!(output.status.code(), Some(0), "{word}");
        let usage = String::from_utf8(output.stdout).unwrap();
        assert!(
            usage.starts_with("usage: gatil build [--out DIR] TILE...\n"),
            "{usage}"
        );
        assert!(usage.contains("gatil rings GDS CELL"), "{usage}");
    }
    // a word that is no command is still a fault
    let output = Command::new(env!("CARGO_BIN_EXE_gatil"))
        .arg("--helpp")
        .output()
        .unwrap();
    assert_eq!(output.status.code(), Some(2));
    assert!(output.stdout.is_empty());
}

#[test]
fn the_summary_counts_one_in_the_singular_and_more_in_the_plural() {
    let out = scratch("singular");
    for (cell, text, summary) in [
        (
            "one_finger",
            "cell one_finger\ndevice nfet_01v8 w=1.0 l=0.15\nunit A d=d g=g s=s\nrows\n  A\nring ptap net=vss\n",
            "one_finger: 1 finger, GDS ",
        ),
        (
            "one_capacitor",
            "cell one_capacitor\ndevice cap_mim_m3_1 w=4.0 l=3.0\nunit A top=t bottom=b\nrows\n  A\nring ptap net=vss\n",
            "one_capacitor: 1 unit, GDS ",
        ),
        (
            "one_pnp",
            "cell one_pnp\ndevice pnp_05v5 w=0.68 l=0.68\nunit A e=e b=vss\nrows\n  A\nring ptap net=vss\n",
            "one_pnp: 1 unit, GDS ",
        ),
        (
            "two_fingers",
            "cell two_fingers\ndevice nfet_01v8 w=1.0 l=0.15\nunit A d=d g=g s=s\nrows\n  AA\nring ptap net=vss\n",
            "two_fingers: 2 fingers, GDS ",
        ),
    ] {
        let path = out.join(format!("{cell}.tile"));
        std::fs::write(&path, text).unwrap();
        let built = gatil::build(&path, &out).unwrap();
        assert!(built.starts_with(summary), "{built}");
    }
    let built = gatil::build(&library_tile("resistors_narrow_single"), &out).unwrap();
    assert!(
        built.starts_with("resistors_narrow_single: 1 segment, GDS "),
        "{built}"
    );
    let built = gatil::build(&library_tile("resistors_narrow_column"), &out).unwrap();
    assert!(
        built.starts_with("resistors_narrow_column: 3 segments, GDS "),
        "{built}"
    );
}
