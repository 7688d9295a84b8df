// Liberty syntax tree: groups, simple and complex attributes, with line numbers.
use anyhow::{bail, Result};
use nom::branch::alt;
use nom::bytes::complete::{tag, take_until, take_while, take_while1};
use nom::character::complete::{char, multispace1, not_line_ending};
use nom::combinator::{opt, recognize, value};
use nom::error::{ErrorKind, ParseError};
use nom::multi::many0_count;
use nom::sequence::pair;
use nom::IResult;

#[derive(Clone, Debug, PartialEq)]
pub struct Group {
    pub kind: String,
    pub args: Vec<String>,
    pub line: usize,
    pub attributes: Vec<Attribute>,
    pub groups: Vec<Group>,
}

#[derive(Clone, Debug, PartialEq)]
pub enum Attribute {
    Simple { name: String, value: String, quoted: bool, line: usize },
    Complex { name: String, values: Vec<String>, line: usize },
}

impl Attribute {
    pub fn name(&self) -> &str {
        match self {
            Attribute::Simple { name, .. } | Attribute::Complex { name, .. } => name,
        }
    }

    pub fn line(&self) -> usize {
        match self {
            Attribute::Simple { line, .. } | Attribute::Complex { line, .. } => *line,
        }
    }
}

impl Group {
    /// Value of the first simple attribute called `name`.
    pub fn simple(&self, name: &str) -> Option<&str> {
        self.attributes.iter().find_map(|attribute| match attribute {
            Attribute::Simple { name: n, value, .. } if n == name => Some(value.as_str()),
            _ => None,
        })
    }

    /// Values of the first complex attribute called `name`.
    pub fn complex(&self, name: &str) -> Option<&[String]> {
        self.attributes.iter().find_map(|attribute| match attribute {
            Attribute::Complex { name: n, values, .. } if n == name => Some(values.as_slice()),
            _ => None,
        })
    }

    pub fn attribute(&self, name: &str) -> Option<&Attribute> {
        self.attributes.iter().find(|attribute| attribute.name() == name)
    }

    pub fn children<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |group| group.kind == kind)
    }

    /// First child of `kind` whose first argument is `name`.
    pub fn child(&self, kind: &str, name: &str) -> Option<&Group> {
        self.groups.iter().find(|group| group.kind == kind && group.args.first().map(String::as_str) == Some(name))
    }
}

/// Where and why parsing stopped.
#[derive(Debug)]
struct Failure<'a> {
    at: &'a str,
    reason: Reason<'a>,
}

#[derive(Debug)]
enum Reason<'a> {
    Syntax(ErrorKind),
    Expected(&'static str),
    Unterminated(&'static str),
    /// End of text inside a group; the slice starts at the group's name.
    Truncated(&'a str),
}

impl<'a> ParseError<&'a str> for Failure<'a> {
    fn from_error_kind(input: &'a str, kind: ErrorKind) -> Self {
        Failure { at: input, reason: Reason::Syntax(kind) }
    }

    fn append(_: &'a str, _: ErrorKind, other: Self) -> Self {
        other
    }
}

type Parsed<'a, T> = IResult<&'a str, T, Failure<'a>>;

fn fail<'a, T>(at: &'a str, reason: Reason<'a>) -> Parsed<'a, T> {
    Err(nom::Err::Failure(Failure { at, reason }))
}

// Blanks, comments and backslash-newline continuations
fn block_comment(input: &str) -> Parsed<'_, ()> {
    let (rest, _) = tag("/*")(input)?;
    match take_until::<_, _, Failure>("*/")(rest) {
        Ok((rest, _)) => Ok((&rest[2..], ())),
        Err(_) => fail(input, Reason::Unterminated("comment")),
    }
}

fn line_comment(input: &str) -> Parsed<'_, ()> {
    value((), pair(tag("//"), not_line_ending))(input)
}

fn continuation(input: &str) -> Parsed<'_, ()> {
    value((), pair(char('\\'), pair(take_while(|c| c == ' ' || c == '\t' || c == '\r'), char('\n'))))(input)
}

fn blank(input: &str) -> Parsed<'_, ()> {
    value((), many0_count(alt((value((), multispace1), block_comment, line_comment, continuation))))(input)
}

fn identifier(input: &str) -> Parsed<'_, &str> {
    recognize(pair(
        take_while1(|c: char| c.is_ascii_alphabetic() || c == '_'),
        take_while(|c: char| c.is_ascii_alphanumeric() || c == '_' || c == '.'),
    ))(input)
}

/// A double-quoted string without its quotes. A backslash before a newline continues
/// the string on the next line and is dropped with the newline.
fn quoted(input: &str) -> Parsed<'_, String> {
    let (mut rest, _) = char('"')(input)?;
    let mut text = String::new();
    loop {
        let end = rest.find(['"', '\\', '\n']);
        match end.map(|at| (at, rest.as_bytes()[at])) {
            Some((at, b'"')) => {
                text.push_str(&rest[..at]);
                return Ok((&rest[at + 1..], text));
            }
            Some((at, b'\\')) => {
                text.push_str(&rest[..at]);
                let after = &rest[at + 1..];
                if let Ok((after, _)) = pair(take_while::<_, _, Failure>(|c| c == ' ' || c == '\t' || c == '\r'), char('\n'))(after) {
                    rest = after;
                } else {
                    let escaped = after.chars().next();
                    match escaped {
                        Some(c) => {
                            text.push('\\');
                            text.push(c);
                            rest = &after[c.len_utf8()..];
                        }
                        None => return fail(input, Reason::Unterminated("string")),
                    }
                }
            }
            _ => return fail(input, Reason::Unterminated("string")),
        }
    }
}

/// A bare word or number: anything up to a separator.
fn bare(input: &str) -> Parsed<'_, &str> {
    take_while1(|c: char| !c.is_whitespace() && !matches!(c, ',' | ';' | '(' | ')' | '{' | '}' | '"' | ':' | '\\'))(input)
}

fn argument(input: &str) -> Parsed<'_, (String, bool)> {
    alt((|i| quoted(i).map(|(rest, text)| (rest, (text, true))), |i| bare(i).map(|(rest, text)| (rest, (text.to_string(), false)))))(input)
}

/// `( a, "b", ... )` after the name of a group or complex attribute
fn arguments(input: &str) -> Parsed<'_, Vec<String>> {
    let (mut rest, _) = char('(')(input)?;
    let mut list = Vec::new();
    loop {
        rest = blank(rest)?.0;
        if let Ok((after, _)) = char::<_, Failure>(')')(rest) {
            return Ok((after, list));
        }
        if !list.is_empty() {
            match char::<_, Failure>(',')(rest) {
                Ok((after, _)) => rest = blank(after)?.0,
                Err(_) => return fail(rest, Reason::Expected("',' or ')'")),
            }
        }
        match argument(rest) {
            Ok((after, (text, _))) => {
                list.push(text);
                rest = after;
            }
            Err(nom::Err::Failure(failure)) => return Err(nom::Err::Failure(failure)),
            Err(_) => return fail(rest, Reason::Expected("a value")),
        }
    }
}

/// Simple attribute value: one quoted string, or bare text up to `;` or the end of the line.
fn simple_value(input: &str) -> Parsed<'_, (String, bool)> {
    if input.starts_with('"') {
        let (rest, text) = quoted(input)?;
        return Ok((rest, (text, true)));
    }
    let end = input.find([';', '\n', '}', '{']).unwrap_or(input.len());
    let text = input[..end].trim_end();
    if text.is_empty() {
        return fail(input, Reason::Expected("a value"));
    }
    Ok((&input[text.len()..], (text.to_string(), false)))
}

fn semicolon(input: &str) -> Parsed<'_, ()> {
    let (rest, _) = take_while(|c| c == ' ' || c == '\t' || c == '\r')(input)?;
    value((), opt(char(';')))(rest)
}

enum Statement {
    Attribute(Attribute),
    Group(Group),
}

struct Lines {
    starts: Vec<usize>,
    length: usize,
}

impl Lines {
    fn new(text: &str) -> Lines {
        let mut starts = vec![0];
        starts.extend(text.match_indices('\n').map(|(at, _)| at + 1));
        Lines { starts, length: text.len() }
    }

    fn of(&self, rest: &str) -> usize {
        let offset = self.length - rest.len();
        self.starts.partition_point(|&start| start <= offset)
    }
}

fn statement<'a>(input: &'a str, lines: &Lines) -> Parsed<'a, Statement> {
    let line = lines.of(input);
    let (rest, name) = match identifier(input) {
        Ok(found) => found,
        Err(_) => return fail(input, Reason::Expected("an attribute or group name")),
    };
    let (rest, _) = blank(rest)?;

    // simple attribute
    if let Ok((rest, _)) = char::<_, Failure>(':')(rest) {
        let (rest, _) = take_while(|c| c == ' ' || c == '\t')(rest)?;
        let (rest, (value, quoted)) = simple_value(rest)?;
        let (rest, _) = semicolon(rest)?;
        let attribute = Attribute::Simple { name: name.to_string(), value, quoted, line };
        return Ok((rest, Statement::Attribute(attribute)));
    }

    if !rest.starts_with('(') {
        return fail(input, Reason::Expected("':' or '(' after the name"));
    }
    let (rest, args) = arguments(rest)?;
    let (after_blank, _) = blank(rest)?;

    // group
    if let Ok((body, _)) = char::<_, Failure>('{')(after_blank) {
        let (rest, (attributes, groups)) = body_of(body, input, lines)?;
        let group = Group { kind: name.to_string(), args, line, attributes, groups };
        return Ok((rest, Statement::Group(group)));
    }

    // complex attribute, `;` optional
    let (rest, _) = semicolon(rest)?;
    Ok((rest, Statement::Attribute(Attribute::Complex { name: name.to_string(), values: args, line })))
}

/// Statements up to the closing brace of the group whose name starts `opened`.
fn body_of<'a>(mut input: &'a str, opened: &'a str, lines: &Lines) -> Parsed<'a, (Vec<Attribute>, Vec<Group>)> {
    let mut attributes = Vec::new();
    let mut groups = Vec::new();
    loop {
        input = blank(input)?.0;
        if input.is_empty() {
            return fail(input, Reason::Truncated(opened));
        }
        if let Some(rest) = input.strip_prefix('}') {
            let (rest, _) = semicolon(rest)?;
            return Ok((rest, (attributes, groups)));
        }
        if let Some(rest) = input.strip_prefix(';') {
            input = rest;
            continue;
        }
        let (rest, found) = statement(input, lines)?;
        match found {
            Statement::Attribute(attribute) => attributes.push(attribute),
            Statement::Group(group) => groups.push(group),
        }
        input = rest;
    }
}

fn excerpt(at: &str) -> String {
    let line: String = at.lines().next().unwrap_or("").trim().chars().take(60).collect();
    if line.is_empty() {
        "end of file".to_string()
    } else {
        format!("'{line}'")
    }
}

/// Parse the whole text of a Liberty file: one top-level group.
pub fn parse(text: &str, file: &str) -> Result<Group> {
    let lines = Lines::new(text);
    let start = blank(text).map(|(rest, _)| rest).unwrap_or(text);
    if start.is_empty() {
        bail!("{file}: no library group");
    }
    let result = statement(start, &lines);
    let (rest, top) = match result {
        Ok(found) => found,
        Err(nom::Err::Failure(failure)) | Err(nom::Err::Error(failure)) => {
            let line = lines.of(failure.at);
            match failure.reason {
                Reason::Truncated(opened) => {
                    bail!("{file}:{}: group {} is not closed before the end of the file", lines.of(opened), excerpt(opened))
                }
                Reason::Unterminated(what) => bail!("{file}:{line}: unterminated {what} at {}", excerpt(failure.at)),
                Reason::Expected(what) => bail!("{file}:{line}: expected {what} at {}", excerpt(failure.at)),
                Reason::Syntax(kind) => bail!("{file}:{line}: cannot parse {} ({kind:?})", excerpt(failure.at)),
            }
        }
        Err(nom::Err::Incomplete(_)) => bail!("{file}: incomplete input"),
    };
    let top = match top {
        Statement::Group(group) => group,
        Statement::Attribute(attribute) => {
            bail!("{file}:{}: expected a library group, found attribute {}", attribute.line(), attribute.name())
        }
    };
    let rest = blank(rest).map(|(rest, _)| rest).unwrap_or(rest);
    if !rest.is_empty() {
        bail!("{file}:{}: text after the end of group {} at {}", lines.of(rest), top.kind, excerpt(rest));
    }
    Ok(top)
}

/// The lines of the `/* ... */` comments that open the file, one comment per line, as
/// `write_library` writes them.
pub fn leading_comment(text: &str) -> Vec<String> {
    let mut lines = Vec::new();
    for line in text.lines() {
        match line.strip_prefix("/* ").and_then(|inner| inner.strip_suffix(" */")) {
            Some(inner) => lines.push(inner.to_string()),
            None => break,
        }
    }
    lines
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn attributes_and_groups() {
        let text = "/* top */\nlibrary (\"x\") {\n  a : 1.5;\n  b : \"two words\" ;\n  // note\n  c(1.0, \"pf\");\n  values(\"1, 2\", \\\n    \"3, 4\");\n  g () { d : e }\n  h(x)\n}\n";
        let top = parse(text, "t.lib").unwrap();
        assert_eq!(top.kind, "library");
        assert_eq!(top.args, vec!["x"]);
        assert_eq!(top.line, 2);
        assert_eq!(top.simple("a"), Some("1.5"));
        assert_eq!(top.simple("b"), Some("two words"));
        assert_eq!(top.complex("c").unwrap(), ["1.0", "pf"]);
        assert_eq!(top.complex("values").unwrap(), ["1, 2", "3, 4"]);
        assert_eq!(top.attribute("values").unwrap().line(), 7);
        assert_eq!(top.complex("h").unwrap(), ["x"]);
        assert_eq!(top.groups[0].kind, "g");
        assert!(top.groups[0].args.is_empty());
        assert_eq!(top.groups[0].simple("d"), Some("e"));
        assert_eq!(top.groups[0].line, 9);
    }

    #[test]
    fn quoted_flag() {
        let top = parse("library(x) { a : \"1\"; b : 1; }", "t.lib").unwrap();
        assert!(matches!(top.attributes[0], Attribute::Simple { quoted: true, .. }));
        assert!(matches!(top.attributes[1], Attribute::Simple { quoted: false, .. }));
    }

    #[test]
    fn unterminated_string_names_its_line() {
        let error = parse("library(x) {\n a : 1;\n b : \"open;\n}\n", "t.lib").unwrap_err().to_string();
        assert!(error.starts_with("t.lib:3: unterminated string"), "{error}");
    }

    #[test]
    fn unterminated_comment() {
        let error = parse("library(x) {\n /* open\n}\n", "t.lib").unwrap_err().to_string();
        assert!(error.starts_with("t.lib:2: unterminated comment"), "{error}");
    }

    #[test]
    fn trailing_text_is_an_error() {
        let error = parse("library(x) {\n}\nextra\n", "t.lib").unwrap_err().to_string();
        assert!(error.starts_with("t.lib:3:"), "{error}");
    }

    #[test]
    fn empty_text_is_an_error() {
        assert!(parse(" /* only */ ", "t.lib").is_err());
    }

    #[test]
    fn leading_comment_lines() {
        let text = "/* anvil-window characterise */\n/* method 12ab */\nlibrary (\"x\") {\n}\n";
        assert_eq!(leading_comment(text), vec!["anvil-window characterise", "method 12ab"]);
    }
}
