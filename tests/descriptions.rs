use std::path::{Path, PathBuf};

use gatil::description::Tile;
use gatil::reader::{self, ParseError};
use gatil::ring::RingKind;

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases")
        .join(format!("{name}.tile"))
}

// every description in a folder of the crate
fn tiles_in(folder: &str) -> Vec<PathBuf> {
    let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join(folder);
    std::fs::read_dir(folder)
        .unwrap()
        .map(|entry| entry.unwrap().path())
        .filter(|path| path.extension().is_some_and(|e| e == "tile"))
        .collect()
}

fn refused(name: &str) -> ParseError {
    match reader::read_tile(&case(name)) {
        Ok(_) => panic!("{name} was accepted"),
        Err(error) => {
            assert!(
                error.file.ends_with(&format!("tests/cases/{name}.tile")),
                "{error} does not name its file"
            );
            error
        }
    }
}

// refused at the line given, with a message that starts as given
fn refused_at(name: &str, line: usize, start: &str) {
    let error = refused(name);
    assert_eq!(error.line, line, "{error}");
    assert!(error.message.starts_with(start), "{error}");
}

#[test]
fn letter_without_unit_names_its_row() {
    let error = refused("letter_without_unit");
    assert_eq!(error.line, 8, "{error}");
    assert!(error.message.contains("letter C"), "{error}");
}

#[test]
fn unequal_rows_name_the_short_row() {
    let error = refused("unequal_rows");
    assert_eq!(error.line, 8, "{error}");
    assert!(error.message.contains("5 sites"), "{error}");
}

#[test]
fn unknown_key_is_refused() {
    let error = refused("unknown_key");
    assert_eq!(error.line, 3, "{error}");
    assert!(error.message.contains("unknown key 'nf'"), "{error}");

    let error = refused("unknown_directive");
    assert_eq!(error.line, 5, "{error}");
    assert!(error.message.contains("unknown key 'spacing'"), "{error}");
}

#[test]
fn garbled_line_is_refused() {
    let error = refused("garbled_line");
    assert_eq!(error.line, 2, "{error}");
    assert!(error.message.starts_with("garbled line"), "{error}");
}

#[test]
fn unknown_device_is_refused() {
    let error = refused("unknown_device");
    assert_eq!(error.line, 2, "{error}");
    assert!(error.message.contains("nfet_99v9"), "{error}");
}

#[test]
fn sizes_off_grid_fail() {
    for name in ["w_off_grid", "l_off_grid"] {
        let error = refused(name);
        assert_eq!(error.line, 2, "{error}");
        assert!(error.message.contains("off the 5 nm grid"), "{error}");
    }
}

#[test]
fn sizes_under_minimum_fail_and_minimum_passes() {
    for name in ["w_under_minimum", "l_under_minimum"] {
        let error = refused(name);
        assert_eq!(error.line, 2, "{error}");
        assert!(error.message.contains("under the kit's minimum"), "{error}");
    }
    let minimum = reader::read(&case("minimum")).expect("the kit's minimum size is legal");
    assert_eq!((minimum.w, minimum.l), (420, 150));
}

#[test]
fn centroid_check_names_the_worse_unit_in_either_order() {
    for name in ["centroid_a_first", "centroid_b_first"] {
        let error = refused(name);
        assert_eq!(error.line, 5, "{error}");
        assert!(
            error
                .message
                .starts_with("unit B has its centroid +1.000 sites across and +0.000 sites down"),
            "{name}: {error}"
        );
    }
}

#[test]
fn unknown_kit_is_refused() {
    let error = refused("nokit");
    assert_eq!(error.line, 1, "{error}");
    assert!(error.message.contains("unknown kit 'nokit'"), "{error}");
}

#[test]
fn missing_description_fails() {
    let error = refused("no_such_case");
    assert!(error.message.starts_with("cannot read"), "{error}");
    assert!(
        error
            .to_string()
            .contains("tests/cases/no_such_case.tile: cannot read"),
        "{error}"
    );
}

#[test]
fn library_tiles_parse() {
    let tiles = tiles_in("tiles");
    for path in &tiles {
        reader::read_tile(path).unwrap_or_else(|error| panic!("{error}"));
    }
    assert!(tiles.len() >= 12);
}

#[test]
fn a_line_given_twice_is_refused() {
    let error = refused("device_twice");
    assert_eq!(error.line, 5, "{error}");
    assert!(error.message.contains("device given twice"), "{error}");
}

#[test]
fn a_ring_with_an_inner_size_is_a_cell_of_its_own() {
    let tile = reader::read_tile(&case("ring_inner_minimum")).unwrap();
    let Tile::Ring(ring) = tile else {
        panic!("{tile:?} is not a ring cell")
    };
    assert_eq!((ring.inner_w, ring.inner_h), (630, 630));
    assert_eq!(ring.ring.kind, RingKind::Nwell);
    assert_eq!(ring.ring.net, "vdd");

    let error = reader::read(&case("ring_inner_minimum")).unwrap_err();
    assert!(error.message.contains("is a ring cell"), "{error}");
}

#[test]
fn ring_inner_sizes_off_grid_under_minimum_or_garbled_fail() {
    let error = refused("ring_inner_off_grid");
    assert_eq!(error.line, 2, "{error}");
    assert!(error.message.contains("off the 5 nm grid"), "{error}");

    let error = refused("ring_inner_under_minimum");
    assert_eq!(error.line, 2, "{error}");
    assert!(
        error
            .message
            .contains("inner height=0.625 is under the kit's minimum of 0.63 um"),
        "{error}"
    );

    let error = refused("ring_inner_garbled");
    assert!(error.message.contains("not WIDTHxHEIGHT"), "{error}");
}

#[test]
fn a_ring_cell_takes_no_devices_and_an_array_no_nwell_ring() {
    let error = refused("ring_cell_with_device");
    assert_eq!(error.line, 8, "{error}");
    assert!(error.message.contains("takes no device"), "{error}");

    for name in ["nwell_ring_around_nfet", "ntap_ring_around_nfet"] {
        let error = refused(name);
        assert_eq!(error.line, 8, "{error}");
        assert!(error.message.contains("takes a ptap ring"), "{error}");
    }
}

#[test]
fn an_ntap_ring_cell_is_read_at_its_least_inner_size() {
    let tile = reader::read_tile(&case("ntap_ring_minimum")).unwrap();
    let Tile::Ring(ring) = tile else {
        panic!("{tile:?} is not a ring cell")
    };
    assert_eq!((ring.inner_w, ring.inner_h), (1_700, 1_700));
    assert_eq!(ring.ring.kind, RingKind::Ntap);
    assert_eq!(ring.ring.net, "vdd");
}

#[test]
fn an_ntap_ring_under_its_least_inner_size_or_garbled_is_refused_at_its_line() {
    let error = refused("ntap_ring_under_minimum");
    assert_eq!(error.line, 2, "{error}");
    assert!(
        error.message.ends_with(
            "inner height=1.695 is under 1.7 um, the least at which its n-well's inner edges keep the 1.27 um spacing of nwell.2a, for an ntap ring"
        ),
        "{error}"
    );

    let error = refused("ntap_ring_inner_garbled");
    assert_eq!(error.line, 2, "{error}");
    assert_eq!(
        error.message,
        "garbled line: inner height: '' is not a length in um"
    );
}

#[test]
fn a_body_off_the_substrate_net_is_refused() {
    refused_at(
        "body_on_source",
        4,
        "unit A has its body on tail1, but the ring ties the substrate to vss",
    );
    refused_at(
        "mixed_bodies_without_ring",
        4,
        "unit B has its body on vss, but unit A has it on tail1, and both are the substrate",
    );
}

#[test]
fn an_unwritten_body_takes_the_ring_net() {
    let description = reader::read(&case("body_by_default")).unwrap();
    for unit in &description.units {
        assert_eq!(unit.nets.b, "sub");
    }
    assert_eq!(description.dummy.unwrap().b, "sub");

    let description = reader::read(&case("upper_vss_ring")).unwrap();
    assert_eq!(description.units[0].nets.b, "VSS");

    refused_at(
        "upper_vss_no_ring",
        5,
        "net VSS differs from net vss (the body by default) of line 3 only in case",
    );
}

#[test]
fn names_that_ngspice_or_the_gds_file_reads_as_another_are_refused() {
    refused_at(
        "nets_differ_in_case",
        5,
        "net out differs from net OUT of line 4 only in case",
    );
    refused_at("net_named_gnd", 3, "net name gnd is ngspice's ground node");
    refused_at(
        "cell_named_like_model",
        1,
        "cell name sky130_fd_pr__nfet_01v8 is in the kit's own name space",
    );
    refused_at(
        "cell_named_like_contact",
        1,
        "cell name gatil_mcon is taken by a contact cell of every GDS file",
    );
    refused_at(
        "cell_named_like_unit",
        1,
        "cell name gatil_pnp_05v5_W3p40L3p40 is in the name space of the compiler's own cells",
    );
}

#[test]
fn a_byte_order_mark_is_read_past() {
    let tile = reader::read_tile(&case("byte_order_mark")).unwrap();
    assert_eq!(tile.cell(), "byte_order_mark");
    assert_eq!(tile.cell_line(), 1);
}

#[test]
fn utf16_text_after_its_byte_order_mark_is_read() {
    let tile = reader::read_tile(&case("utf16_description")).unwrap();
    assert_eq!(tile.cell(), "utf16_pair");
}

#[test]
fn a_missing_line_is_named_at_the_cell_or_rows_line() {
    refused_at(
        "resistors_no_unit_line",
        4,
        "cell resistors_no_unit_line has no unit line",
    );
    refused_at("no_unit_line", 4, "cell no_unit_line has no unit line");
    refused_at(
        "no_device_line",
        1,
        "cell no_device_line has no device line",
    );
    refused_at("no_rows_line", 1, "cell no_rows_line has no rows line");
    refused_at("pnp_no_ring", 1, "cell pnp_no_ring has no ring line");
    refused_at("no_cell_line", 3, "no cell line names the cell");
}

#[test]
fn a_fault_of_the_whole_file_names_no_line() {
    let error = refused("empty_description");
    assert_eq!(error.line, 0, "{error}");
    assert!(
        error.to_string().ends_with(
            "tests/cases/empty_description.tile: the description is empty, with no cell line"
        ),
        "{error}"
    );
}

// no refusal of a case names a line 0, which no file has
#[test]
fn no_refused_case_names_line_zero() {
    let mut refusals = 0;
    for path in tiles_in("tests/cases") {
        if let Err(error) = reader::read_tile(&path) {
            assert!(!error.to_string().contains(":0:"), "{error}");
            refusals += 1;
        }
    }
    assert!(refusals >= 40, "{refusals}");
}

#[test]
fn a_hash_inside_a_word_is_refused_and_a_comment_after_white_space_is_read_past() {
    refused_at(
        "hash_inside_net",
        3,
        "garbled line: '#' inside the word 's=tail#1'",
    );
    refused_at(
        "hash_inside_length",
        2,
        "garbled line: '#' inside the word 'l=0.25#5'",
    );
    let Tile::Array(description) = reader::read_tile(&case("comments")).unwrap() else {
        panic!("comments is not a transistor array");
    };
    assert_eq!(description.cell, "comments");
    assert_eq!(description.l, 250);
    assert_eq!(description.rows.len(), 1);
    assert_eq!(description.rows[0].len(), 6);
    assert!(description.net_lines.contains_key("tail"));
}

#[test]
fn a_row_not_indented_or_indented_with_another_space_is_refused_at_its_line() {
    refused_at(
        "row_not_indented",
        7,
        "unknown key 'DABBAD'; a row is indented with spaces or tabs",
    );
    refused_at(
        "row_indented_nbsp",
        7,
        "garbled line: indented with U+00A0, which is neither a space nor a tab",
    );
}

#[test]
fn lines_that_end_in_cr_alone_are_refused_and_cr_lf_is_read() {
    refused_at(
        "cr_line_ends",
        1,
        "garbled line: it holds a carriage return (CR), as a file whose lines end in CR alone does",
    );
    assert_eq!(
        reader::read_tile(&case("crlf_line_ends")).unwrap().cell(),
        "crlf_line_ends"
    );
}

fn pair_with_net(cell: &str, net: &str) -> String {
    format!(
        "cell {cell}\ndevice nfet_01v8 w=1.0 l=0.25\nunit A d=outn g=inp s={net}\n\
         unit B d=outp g=inn s={net}\ndummy g=vss s=vss\nrows\n  DABBAD\nring ptap net=vss\n"
    )
}

fn scratch_file(name: &str, contents: &[u8]) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("descriptions");
    std::fs::create_dir_all(&folder).unwrap();
    let path = folder.join(name);
    std::fs::write(&path, contents).unwrap();
    path
}

#[test]
fn a_net_name_at_the_bound_is_read_and_one_past_it_is_refused_at_its_line() {
    assert_eq!(reader::NET_NAME_LIMIT, 4096);
    reader::read_tile(&case("net_name_at_bound")).unwrap();
    refused_at(
        "net_name_past_bound",
        3,
        "net name txxxxxxxxxxxxxxx... is 4097 characters, over the 4096",
    );

    // the net of 100,000 characters that reached the GDS encoder, written here, not committed
    let path = scratch_file(
        "net_100000.tile",
        pair_with_net("net_100000", &"n".repeat(100_000)).as_bytes(),
    );
    let error = reader::read_tile(&path).unwrap_err();
    assert_eq!(error.line, 3, "{error}");
    assert!(error.message.contains("is 100000 characters"), "{error}");
}

#[test]
fn a_description_over_one_megabyte_is_refused_before_it_is_read_whole() {
    assert_eq!(reader::DESCRIPTION_LIMIT, 1_000_000);
    let text = pair_with_net("megabyte", "tail");
    let padding = |total: usize| {
        // a comment line that brings the file to the total given
        let mut line = String::from("#");
        line.push_str(&"x".repeat(total - text.len() - 2));
        line.push('\n');
        format!("{text}{line}")
    };
    let at = padding(1_000_000);
    assert_eq!(at.len(), 1_000_000);
    let path = scratch_file("at_bound.tile", at.as_bytes());
    assert_eq!(reader::read_tile(&path).unwrap().cell(), "megabyte");

    let past = padding(1_000_001);
    let path = scratch_file("past_bound.tile", past.as_bytes());
    let error = reader::read_tile(&path).unwrap_err();
    assert_eq!(error.line, 0, "{error}");
    assert!(
        error.message.starts_with("holds more than 1000000 bytes"),
        "{error}"
    );

    // a device that never ends is refused after the bound, not read on
    let error = reader::read_tile(Path::new("/dev/zero")).unwrap_err();
    assert!(
        error.message.starts_with("holds more than 1000000 bytes"),
        "{error}"
    );
}
