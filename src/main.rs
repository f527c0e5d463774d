use std::path::PathBuf;
use std::process::ExitCode;

const USAGE: &str = "usage: gatil build [--out DIR] TILE...";

fn main() -> ExitCode {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    match arguments.first().map(String::as_str) {
        Some("build") => build(&arguments[1..]),
        _ => {
            eprintln!("{USAGE}");
            ExitCode::from(2)
        }
    }
}

fn build(arguments: &[String]) -> ExitCode {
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
    let mut failed = false;
    for tile in &tiles {
        match gatil::build(tile, &out) {
            Ok(summary) => println!("{summary}"),
            Err(message) => {
                eprintln!("gatil: {message}");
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
