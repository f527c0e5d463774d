use std::ffi::OsString;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

const USAGE: &str =
    "usage: gatil build [--out DIR] TILE...\n       gatil merge [--out DIR] CELL\n       gatil rings GDS CELL";

fn main() -> ExitCode {
    // paths are taken as the system gives them, which need not be UTF-8
    let arguments: Vec<OsString> = std::env::args_os().skip(1).collect();
    match arguments.first().and_then(|word| word.to_str()) {
        Some("build") => build(&arguments[1..]),
        Some("rings") => rings(&arguments[1..]),
        Some("merge") => merge(&arguments[1..]),
        Some("--help" | "-h" | "help") => {
            println!("{USAGE}");
            ExitCode::SUCCESS
        }
        _ => {
            eprintln!("{USAGE}");
            ExitCode::from(2)
        }
    }
}

fn build(arguments: &[OsString]) -> ExitCode {
    let mut out = PathBuf::from("build");
    let mut tiles = Vec::new();
    let mut words = arguments.iter();
    while let Some(word) = words.next() {
        if word == "--out" {
            match words.next() {
                Some(folder) => out = PathBuf::from(folder),
                None => {
                    eprintln!("{USAGE}");
                    return ExitCode::from(2);
                }
            }
        } else {
            tiles.push(PathBuf::from(word));
        }
    }
    if tiles.is_empty() {
        eprintln!("{USAGE}");
        return ExitCode::from(2);
    }
    // the views' folder is made or refused once, before any description is read
    if out.exists() && !out.is_dir() {
        eprintln!("gatil: --out {}: not a folder", out.display());
        return ExitCode::from(2);
    }
    if let Err(error) = std::fs::create_dir_all(&out) {
        eprintln!(
            "gatil: --out {}: cannot make the folder: {error}",
            out.display()
        );
        return ExitCode::from(2);
    }
    let mut failed = false;
    for result in gatil::build_all(&tiles, &out) {
        match result {
            Ok(summary) => println!("{summary}"),
            Err(message) => {
                for line in message.lines() {
                    eprintln!("gatil: {line}");
                }
                failed = true;
            }
        }
    }
    if failed {
        ExitCode::FAILURE
    } else {
        ExitCode::SUCCESS
    }
}

// a cell name from the command line, which must be UTF-8 to match a GDS structure
fn utf8_cell(word: &OsString) -> Option<&str> {
    let cell = word.to_str();
    if cell.is_none() {
        eprintln!(
            "gatil: the cell name {} is not UTF-8",
            word.to_string_lossy()
        );
    }
    cell
}

fn merge(arguments: &[OsString]) -> ExitCode {
    let (out, cell) = match arguments {
        [cell] => (PathBuf::from("build"), cell),
        [flag, folder, cell] if flag == "--out" => (PathBuf::from(folder), cell),
        _ => {
            eprintln!("{USAGE}");
            return ExitCode::from(2);
        }
    };
    let Some(cell) = utf8_cell(cell) else {
        return ExitCode::from(2);
    };
    match gatil::merge(cell, &out) {
        Ok(summary) => {
            println!("{summary}");
            ExitCode::SUCCESS
        }
        Err(message) => {
            eprintln!("gatil: {message}");
            ExitCode::FAILURE
        }
    }
}

fn rings(arguments: &[OsString]) -> ExitCode {
    let [gds, cell] = arguments else {
        eprintln!("{USAGE}");
        return ExitCode::from(2);
    };
    let Some(cell) = utf8_cell(cell) else {
        return ExitCode::from(2);
    };
    match gatil::rings::check_file(Path::new(gds), cell) {
        Ok(report) => {
            for fault in &report.faults {
                println!("{fault}");
            }
            println!("{}", report.last_line());
            if report.passed() {
                ExitCode::SUCCESS
            } else {
                ExitCode::FAILURE
            }
        }
        Err(message) => {
            eprintln!("gatil: {message}");
            println!("{cell}: fail (cannot check)");
            ExitCode::FAILURE
        }
    }
}
