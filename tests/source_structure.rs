use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

#[allow(dead_code)]
mod common;

const LONGEST_FUNCTION: usize = 150;

// the text of every string and char literal
const LITERAL: &str = "\"";

struct Token {
    text: String,
    line: usize,
}

// words, `::` and single marks, with comments dropped and each literal made one token
fn tokens(source: &str) -> Result<Vec<Token>, String> {
    let chars: Vec<char> = source.chars().collect();
    let mut tokens = Vec::new();
    let mut line = 1;
    let mut i = 0;
    while i < chars.len() {
        let start = line;
        let next = chars.get(i + 1).copied();
        let text = match chars[i] {
            '\n' => {
                line += 1;
                i += 1;
                continue;
            }
            c if c.is_whitespace() => {
                i += 1;
                continue;
            }
            '/' if next == Some('/') => {
                while i < chars.len() && chars[i] != '\n' {
                    i += 1;
                }
                continue;
            }
            '/' if next == Some('*') => {
                i = comment_end(&chars, i, &mut line)
                    .ok_or(format!("{start}: unterminated block comment"))?;
                continue;
            }
            '"' => {
                i = string_end(&chars, i + 1, None, &mut line)
                    .ok_or(format!("{start}: unterminated string"))?;
                LITERAL.to_string()
            }

            // char literal or lifetime
            '\'' if next == Some('\\') => {
                let close = (i + 3..chars.len())
                    .find(|&j| matches!(chars[j], '\'' | '\n'))
                    .filter(|&j| chars[j] == '\'')
                    .ok_or(format!("{start}: unterminated char literal"))?;
                i = close + 1;
                LITERAL.to_string()
            }
            '\'' if next != Some('\n') && chars.get(i + 2) == Some(&'\'') => {
                i += 3;
                LITERAL.to_string()
            }
            '\'' if next.is_some_and(|c| c.is_alphabetic() || c == '_') => {
                i += 1;
                "'".to_string()
            }
            '\'' => return Err(format!("{start}: unterminated char literal")),

            c if c.is_alphanumeric() || c == '_' => {
                let end = (i..chars.len())
                    .find(|&j| !(chars[j].is_alphanumeric() || chars[j] == '_'))
                    .unwrap_or(chars.len());
                let word: String = chars[i..end].iter().collect();
                let hashes = chars[end..].iter().take_while(|&&c| c == '#').count();
                if matches!(word.as_str(), "r" | "br" | "cr")
                    && chars.get(end + hashes) == Some(&'"')
                {
                    i = string_end(&chars, end + hashes + 1, Some(hashes), &mut line)
                        .ok_or(format!("{start}: unterminated raw string"))?;
                    LITERAL.to_string()
                } else {
                    i = end;
                    word
                }
            }
            ':' if next == Some(':') => {
                i += 2;
                "::".to_string()
            }
            c => {
                i += 1;
                c.to_string()
            }
        };
        tokens.push(Token { text, line: start });
    }
    Ok(tokens)
}

fn comment_end(chars: &[char], mut i: usize, line: &mut usize) -> Option<usize> {
    let mut depth = 0;
    while i < chars.len() {
        match (chars[i], chars.get(i + 1)) {
            ('/', Some('*')) => {
                depth += 1;
                i += 2;
            }
            ('*', Some('/')) => {
                depth -= 1;
                i += 2;
                if depth == 0 {
                    return Some(i);
                }
            }
            (c, _) => {
                if c == '\n' {
                    *line += 1;
                }
                i += 1;
            }
        }
    }
    None
}

// the index past the closing quote, with the count of hashes given for a raw string
fn string_end(
    chars: &[char],
    mut i: usize,
    hashes: Option<usize>,
    line: &mut usize,
) -> Option<usize> {
    while i < chars.len() {
        let c = chars[i];
        if c == '\n' {
            *line += 1;
        }
        match hashes {
            None if c == '\\' => {
                if chars.get(i + 1) == Some(&'\n') {
                    *line += 1;
                }
                i += 1;
            }
            None if c == '"' => return Some(i + 1),
            Some(count)
                if c == '"'
                    && chars
                        .get(i + 1..i + 1 + count)
                        .is_some_and(|tail| tail.iter().all(|&c| c == '#')) =>
            {
                return Some(i + 1 + count)
            }
            _ => {}
        }
        i += 1;
    }
    None
}

// every .rs file of a folder, by module name
fn read_sources(folder: &Path) -> Result<BTreeMap<String, Vec<Token>>, String> {
    let entries =
        std::fs::read_dir(folder).map_err(|error| format!("{}: {error}", folder.display()))?;
    let mut sources = BTreeMap::new();
    for entry in entries {
        let path = entry
            .map_err(|error| format!("{}: {error}", folder.display()))?
            .path();
        if path.extension() != Some("rs".as_ref()) {
            continue;
        }
        let name = path.file_stem().unwrap().to_string_lossy().into_owned();
        let source = std::fs::read_to_string(&path)
            .map_err(|error| format!("{}: {error}", path.display()))?;
        let tokens = tokens(&source).map_err(|message| format!("{name}.rs:{message}"))?;
        sources.insert(name, tokens);
    }
    if sources.is_empty() {
        return Err(format!("{}: no .rs file", folder.display()));
    }
    Ok(sources)
}

// the modules that one file names, with lib standing for an item of the crate root
fn uses(file: &str, tokens: &[Token], modules: &BTreeSet<String>) -> BTreeSet<String> {
    let text = |i: usize| tokens.get(i).map_or("", |token| token.text.as_str());
    let mut named = BTreeSet::new();
    let mut braces = 0_usize;
    let mut inline = Vec::new();
    for i in 0..tokens.len() {
        match text(i) {
            "{" => {
                braces += 1;
                if i >= 2 && text(i - 2) == "mod" {
                    inline.push(braces);
                }
            }
            "}" => {
                if inline.last() == Some(&braces) {
                    inline.pop();
                }
                braces = braces.saturating_sub(1);
            }
            _ => {}
        }
        if i > 0 && text(i - 1) == "::" {
            continue;
        }

        // the first segment below the crate root
        let root = match text(i) {
            "crate" if text(i + 1) == "::" => Some(i + 2),
            "self" if file == "lib" && inline.is_empty() && text(i + 1) == "::" => Some(i + 2),
            "super" => {
                let mut j = i;
                while text(j) == "super" && text(j + 1) == "::" {
                    j += 2;
                }
                let level = usize::from(file != "lib") + inline.len();
                ((j - i) / 2 == level).then_some(j)
            }
            word if file == "lib" && modules.contains(word) && text(i + 1) == "::" => Some(i),
            _ => None,
        };
        let Some(root) = root else {
            continue;
        };

        let mut heads = vec![text(root)];
        if text(root) == "{" {
            heads.clear();
            let mut depth = 0;
            for j in root..tokens.len() {
                match text(j) {
                    "{" => depth += 1,
                    "}" => depth -= 1,
                    _ => {}
                }
                if depth == 0 {
                    break;
                }
                if depth == 1 && matches!(text(j), "{" | ",") && text(j + 1) != "}" {
                    heads.push(text(j + 1));
                }
            }
        }
        for head in heads {
            let module = if modules.contains(head) { head } else { "lib" };
            named.insert(module.to_string());
        }
    }
    named.remove(file);
    named
}

// the modules along the first circle found, the first repeated at the end
fn circle(graph: &BTreeMap<String, BTreeSet<String>>) -> Option<Vec<String>> {
    fn visit(
        module: &str,
        graph: &BTreeMap<String, BTreeSet<String>>,
        path: &mut Vec<String>,
        done: &mut BTreeSet<String>,
    ) -> Option<Vec<String>> {
        if let Some(start) = path.iter().position(|other| other == module) {
            let mut circle = path[start..].to_vec();
            circle.push(module.to_string());
            return Some(circle);
        }
        if done.contains(module) {
            return None;
        }
        path.push(module.to_string());
        for next in graph.get(module).into_iter().flatten() {
            if let Some(circle) = visit(next, graph, path, done) {
                return Some(circle);
            }
        }
        path.pop();
        done.insert(module.to_string());
        None
    }

    let mut done = BTreeSet::new();
    graph
        .keys()
        .find_map(|module| visit(module, graph, &mut Vec::new(), &mut done))
}

// main.rs is a crate of its own, so it is left out
fn check_imports(folder: &Path) -> Result<(), String> {
    let sources = read_sources(folder)?;
    let modules: BTreeSet<String> = sources
        .keys()
        .filter(|name| *name != "lib" && *name != "main")
        .cloned()
        .collect();
    let graph: BTreeMap<String, BTreeSet<String>> = sources
        .iter()
        .filter(|(name, _)| *name != "main")
        .map(|(name, tokens)| (name.clone(), uses(name, tokens, &modules)))
        .collect();
    match circle(&graph) {
        Some(circle) => Err(format!("import circle: {}", circle.join(" -> "))),
        None => Ok(()),
    }
}

// each function with a body, as its name, the line of its `fn` and its count of lines
fn lengths(tokens: &[Token]) -> Result<Vec<(String, usize, usize)>, String> {
    let mut functions = Vec::new();
    for (i, token) in tokens.iter().enumerate() {
        let Some(name) = tokens.get(i + 1) else {
            continue;
        };
        if token.text != "fn"
            || !name
                .text
                .starts_with(|c: char| c.is_alphabetic() || c == '_')
        {
            continue;
        }
        let unfinished = format!("{}: fn {} has no end", token.line, name.text);

        // a `;` inside an array type does not end the signature
        let mut depth = 0;
        let end = (i + 2..tokens.len())
            .find(|&j| {
                match tokens[j].text.as_str() {
                    "(" | "[" => depth += 1,
                    ")" | "]" => depth -= 1,
                    _ => {}
                }
                depth == 0 && matches!(tokens[j].text.as_str(), ";" | "{")
            })
            .ok_or(unfinished.clone())?;
        if tokens[end].text == ";" {
            continue;
        }

        let mut braces = 0;
        let close = (end..tokens.len())
            .find(|&j| {
                match tokens[j].text.as_str() {
                    "{" => braces += 1,
                    "}" => braces -= 1,
                    _ => {}
                }
                braces == 0
            })
            .ok_or(unfinished)?;
        functions.push((
            name.text.clone(),
            token.line,
            tokens[close].line - token.line + 1,
        ));
    }
    Ok(functions)
}

fn check_lengths(folder: &Path) -> Result<(), String> {
    let mut long = Vec::new();
    for (name, tokens) in read_sources(folder)? {
        let functions = lengths(&tokens).map_err(|message| format!("{name}.rs:{message}"))?;
        for (function, line, count) in functions {
            if count > LONGEST_FUNCTION {
                long.push(format!(
                    "{name}.rs:{line}: fn {function} has {count} lines, over {LONGEST_FUNCTION}"
                ));
            }
        }
    }
    if long.is_empty() {
        Ok(())
    } else {
        Err(long.join("\n"))
    }
}

fn folder(name: &str, files: &[(&str, &str)]) -> PathBuf {
    let folder = common::scratch("source_structure", name);
    for (file, text) in files {
        std::fs::write(folder.join(file), text).unwrap();
    }
    folder
}

fn function(name: &str, count: usize) -> String {
    let mut text = format!("fn {name}() {{\n");
    for _ in 2..count {
        text.push_str("    let _ = 0;\n");
    }
    text + "}\n"
}

// the checker on planted folders
#[test]
fn two_module_circle_is_found() {
    let folder = folder(
        "two_modules",
        &[
            ("a.rs", "use crate::b::X;\n\npub fn f() {}\n"),
            (
                "b.rs",
                "pub const X: u8 = 0;\n\npub fn g() {\n    crate::a::f()\n}\n",
            ),
        ],
    );
    let message = check_imports(&folder).unwrap_err();
    assert!(message.contains("a -> b -> a"), "{message}");
}

#[test]
fn three_module_circle_is_found() {
    let folder = folder(
        "three_modules",
        &[
            ("a.rs", "use crate::b::X;\n"),
            ("b.rs", "pub const X: u8 = crate::c::Y;\n"),
            (
                "c.rs",
                "pub const Y: u8 = 0;\n\npub fn h() {\n    crate::a::f()\n}\n",
            ),
        ],
    );
    let message = check_imports(&folder).unwrap_err();
    assert!(message.contains("a -> b -> c -> a"), "{message}");
}

#[test]
fn chain_without_circle_passes() {
    let folder = folder(
        "chain",
        &[
            (
                "lib.rs",
                "pub mod a;\npub mod b;\npub mod c;\n\npub const VERSION: u8 = 1;\n",
            ),
            ("a.rs", "use crate::b::X;\n"),
            ("b.rs", "pub const X: u8 = crate::c::Y;\n"),
            ("c.rs", "pub const Y: u8 = crate::VERSION;\n"),
        ],
    );
    assert_eq!(check_imports(&folder), Ok(()));
}

#[test]
fn only_paths_in_code_name_a_module() {
    let forms = [
        (
            "comment",
            "// crate::a::f()\n/* crate::a /* nested */ crate::a::f() */\npub const S: u8 = 0;\n",
            false,
        ),
        (
            "string",
            "pub const S: &str = \"crate::a::f() \\\" crate::a\";\n",
            false,
        ),
        (
            "byte_string",
            "pub const S: &[u8] = b\"crate::a::f()\";\n",
            false,
        ),
        (
            "raw_string",
            "pub const S: &str = r#\"crate::a::f() \" crate::a\"#;\n",
            false,
        ),
        (
            "quote_char",
            "pub const S: char = '\"';\n\npub fn g() {\n    crate::a::f()\n}\n",
            true,
        ),
        (
            "grouped_use",
            "use crate::{tech::GRID, a::{f, g}};\n\npub const S: u8 = 0;\n",
            true,
        ),
    ];
    for (name, source, named) in forms {
        let folder = folder(
            name,
            &[
                ("a.rs", "use crate::b::S;\n\npub fn f() {}\n"),
                ("b.rs", source),
            ],
        );
        match check_imports(&folder) {
            Ok(()) => assert!(!named, "{name}: no circle found"),
            Err(message) => {
                assert!(named, "{name}: {message}");
                assert!(message.contains("a -> b -> a"), "{name}: {message}");
            }
        }
    }
}

#[test]
fn inline_modules_stay_in_their_file() {
    let lib = "pub mod a;\npub mod b;\n\npub fn build() {\n    b::h();\n}\n";
    let b = "use crate::a::f;\n\npub fn h() {}\n";
    let inline = "pub fn f() {}\n\nmod tests {\n    use super::*;\n    use self::inner::X;\n\n    mod inner {\n        pub const X: u8 = super::super::Y;\n    }\n}\n";
    let folder_inline = folder(
        "inline_modules",
        &[("lib.rs", lib), ("a.rs", inline), ("b.rs", b)],
    );
    assert_eq!(check_imports(&folder_inline), Ok(()));

    let top = "use super::build;\n\npub fn f() {}\n";
    let folder_top = folder("top_super", &[("lib.rs", lib), ("a.rs", top), ("b.rs", b)]);
    let message = check_imports(&folder_top).unwrap_err();
    assert!(message.contains("a -> lib -> b -> a"), "{message}");
}

#[test]
fn root_item_makes_circle_through_lib() {
    let a = "pub fn f() {}\n\npub fn g() {\n    crate::build();\n}\n";
    let folder_used = folder(
        "root_used",
        &[
            ("lib.rs", "pub mod a;\n\npub fn build() {\n    a::f();\n}\n"),
            ("a.rs", a),
        ],
    );
    let message = check_imports(&folder_used).unwrap_err();
    assert!(message.contains("a -> lib -> a"), "{message}");

    let folder_declared = folder(
        "root_declared",
        &[("lib.rs", "pub mod a;\n\npub fn build() {}\n"), ("a.rs", a)],
    );
    assert_eq!(check_imports(&folder_declared), Ok(()));
}

#[test]
fn missing_or_empty_folder_fails() {
    let missing = common::scratch("source_structure", "missing").join("src");
    let empty = folder("empty", &[("notes.txt", "crate::a\n")]);
    for path in [missing, empty] {
        assert!(check_imports(&path).is_err(), "{}", path.display());
        assert!(check_lengths(&path).is_err(), "{}", path.display());
    }
}

#[test]
fn unterminated_source_fails() {
    let sources = [
        (
            "open_string",
            "pub const S: &str = \"crate::a;\n\npub fn f() {}\n",
        ),
        ("open_raw_string", "pub const S: &str = r#\"x\";\n"),
        ("open_comment", "/* crate::a /* nested */\npub fn f() {}\n"),
        ("open_char", "pub const C: char = '{;\n"),
    ];
    for (name, source) in sources {
        let folder = folder(name, &[("a.rs", source)]);
        for result in [check_imports(&folder), check_lengths(&folder)] {
            let message = result.unwrap_err();
            assert!(
                message.contains("a.rs:1: unterminated"),
                "{name}: {message}"
            );
        }
    }
}

#[test]
fn function_over_limit_fails() {
    let exact = folder("exact", &[("a.rs", &function("exact", 150))]);
    assert_eq!(check_lengths(&exact), Ok(()));

    let over = folder("over", &[("a.rs", &function("over", 151))]);
    assert_eq!(
        check_lengths(&over),
        Err("a.rs:1: fn over has 151 lines, over 150".to_string())
    );
}

#[test]
fn literals_and_lifetimes_do_not_end_a_function() {
    let source = "fn first() {\n    let open = '{';\n    let close = \"}\";\n    let quote = '\\'';\n    let raw = r#\"}\"#;\n}\n\nfn second<'a>(text: &'a str, _: &'_ str) -> &'a str {\n    'outer: loop {\n        break 'outer text;\n    }\n}\n\ntrait Shape {\n    fn corners(&self) -> [u8; 2];\n    fn side(&self) -> u8 {\n        b'}'\n    }\n}\n\nfn pair(values: [u8; 2]) -> [u8; 2] {\n    values\n}\n";
    let functions = lengths(&tokens(source).unwrap()).unwrap();
    let found: Vec<(&str, usize, usize)> = functions
        .iter()
        .map(|(name, line, count)| (name.as_str(), *line, *count))
        .collect();
    assert_eq!(
        found,
        [
            ("first", 1, 6),
            ("second", 8, 5),
            ("side", 16, 3),
            ("pair", 21, 3)
        ]
    );
}

#[test]
fn every_long_function_is_named() {
    let long = function("long", 151);
    let longer = function("longer", 160);
    for (name, source) in [
        ("long_first", format!("{long}\n{longer}")),
        ("longer_first", format!("{longer}\n{long}")),
    ] {
        let folder = folder(name, &[("a.rs", &source)]);
        let message = check_lengths(&folder).unwrap_err();
        assert!(
            message.contains("fn long has 151 lines"),
            "{name}: {message}"
        );
        assert!(
            message.contains("fn longer has 160 lines"),
            "{name}: {message}"
        );
    }
}

// the library's own source
fn source() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("src")
}

#[test]
fn source_has_no_import_circle() {
    if let Err(message) = check_imports(&source()) {
        panic!("{message}");
    }
}

#[test]
fn source_has_no_function_over_limit() {
    if let Err(message) = check_lengths(&source()) {
        panic!("{message}");
    }
}
