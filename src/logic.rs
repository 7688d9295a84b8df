// Boolean functions in Liberty's syntax, as the ff groups of cells.toml state them.
use anyhow::{bail, Result};
use std::collections::BTreeMap;

#[derive(Clone, Debug, PartialEq)]
pub enum Expr {
    Constant(bool),
    Name(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

/// Reads a function such as "(D&DE) | (IQ&!DE)". Operators from the tightest: ! and ', then ^,
/// then & * and a space between operands, then | and +.
pub fn parse(text: &str) -> Result<Expr> {
    let mut reader = Reader { text, chars: text.char_indices().collect(), at: 0 };
    let expr = reader.or()?;
    reader.skip_spaces();
    if let Some(&(offset, c)) = reader.chars.get(reader.at) {
        bail!("function \"{text}\": unexpected {c:?} at character {}", offset + 1);
    }
    Ok(expr)
}

struct Reader<'a> {
    text: &'a str,
    chars: Vec<(usize, char)>,
    at: usize,
}

impl Reader<'_> {
    fn skip_spaces(&mut self) {
        while self.chars.get(self.at).is_some_and(|(_, c)| c.is_whitespace()) {
            self.at += 1;
        }
    }

    /// The next character after any spaces, without taking it.
    fn peek(&mut self) -> Option<char> {
        self.skip_spaces();
        self.chars.get(self.at).map(|(_, c)| *c)
    }

    fn fail<T>(&self, what: &str) -> Result<T> {
        match self.chars.get(self.at) {
            Some((offset, c)) => bail!("function \"{}\": {what}, found {c:?} at character {}", self.text, offset + 1),
            None => bail!("function \"{}\": {what}, found the end", self.text),
        }
    }

    fn or(&mut self) -> Result<Expr> {
        let mut left = self.and()?;
        while matches!(self.peek(), Some('|' | '+')) {
            self.at += 1;
            left = Expr::Or(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Expr> {
        let mut left = self.xor()?;
        loop {
            match self.peek() {
                Some('&' | '*') => self.at += 1,
                // juxtaposed operands
                Some(c) if c == '(' || c == '!' || c == '_' || c.is_ascii_alphanumeric() => {}
                _ => return Ok(left),
            }
            left = Expr::And(Box::new(left), Box::new(self.xor()?));
        }
    }

    fn xor(&mut self) -> Result<Expr> {
        let mut left = self.unary()?;
        while self.peek() == Some('^') {
            self.at += 1;
            left = Expr::Xor(Box::new(left), Box::new(self.unary()?));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expr> {
        if self.peek() == Some('!') {
            self.at += 1;
            return Ok(Expr::Not(Box::new(self.unary()?)));
        }
        let mut expr = self.primary()?;
        while self.chars.get(self.at).is_some_and(|(_, c)| *c == '\'') {
            self.at += 1;
            expr = Expr::Not(Box::new(expr));
        }
        Ok(expr)
    }

    fn primary(&mut self) -> Result<Expr> {
        match self.peek() {
            Some('(') => {
                self.at += 1;
                let inner = self.or()?;
                if self.peek() != Some(')') {
                    return self.fail("expected )");
                }
                self.at += 1;
                Ok(inner)
            }
            Some(c) if c == '_' || c.is_ascii_alphabetic() => {
                let start = self.at;
                while self.chars.get(self.at).is_some_and(|(_, c)| *c == '_' || c.is_ascii_alphanumeric()) {
                    self.at += 1;
                }
                Ok(Expr::Name(self.chars[start..self.at].iter().map(|(_, c)| c).collect()))
            }
            Some(c @ ('0' | '1')) => {
                self.at += 1;
                Ok(Expr::Constant(c == '1'))
            }
            _ => self.fail("expected a name, a constant or ("),
        }
    }
}

impl Expr {
    /// Every name the function reads, once each, in order of first use.
    pub fn names(&self) -> Vec<String> {
        let mut out = Vec::new();
        self.collect(&mut out);
        out
    }

    fn collect(&self, out: &mut Vec<String>) {
        match self {
            Expr::Constant(_) => {}
            Expr::Name(name) => {
                if !out.contains(name) {
                    out.push(name.clone());
                }
            }
            Expr::Not(inner) => inner.collect(out),
            Expr::And(a, b) | Expr::Or(a, b) | Expr::Xor(a, b) => {
                a.collect(out);
                b.collect(out);
            }
        }
    }

    /// The value with the given levels, or None where a name without a level decides it.
    pub fn value(&self, levels: &BTreeMap<String, bool>) -> Option<bool> {
        match self {
            Expr::Constant(level) => Some(*level),
            Expr::Name(name) => levels.get(name).copied(),
            Expr::Not(inner) => inner.value(levels).map(|level| !level),
            Expr::And(a, b) => match (a.value(levels), b.value(levels)) {
                (Some(false), _) | (_, Some(false)) => Some(false),
                (Some(true), Some(true)) => Some(true),
                _ => None,
            },
            Expr::Or(a, b) => match (a.value(levels), b.value(levels)) {
                (Some(true), _) | (_, Some(true)) => Some(true),
                (Some(false), Some(false)) => Some(false),
                _ => None,
            },
            Expr::Xor(a, b) => Some(a.value(levels)? != b.value(levels)?),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn levels(pairs: &[(&str, bool)]) -> BTreeMap<String, bool> {
        pairs.iter().map(|(name, level)| (name.to_string(), *level)).collect()
    }

    #[test]
    fn enable_flop_next_state() {
        let f = parse("(D&DE) | (IQ&!DE)").unwrap();
        assert_eq!(f.names(), ["D", "DE", "IQ"]);
        for d in [false, true] {
            for iq in [false, true] {
                assert_eq!(f.value(&levels(&[("D", d), ("DE", true), ("IQ", iq)])), Some(d));
                assert_eq!(f.value(&levels(&[("D", d), ("DE", false), ("IQ", iq)])), Some(iq));
            }
            // the state is not needed while DE is asserted, and decides alone while it is not
            assert_eq!(f.value(&levels(&[("D", d), ("DE", true)])), Some(d));
            assert_eq!(f.value(&levels(&[("D", d), ("DE", false)])), None);
        }
    }

    #[test]
    fn precedence_and_spellings() {
        let all = |text: &str, a: bool, b: bool, c: bool| parse(text).unwrap().value(&levels(&[("A", a), ("B", b), ("C", c)])).unwrap();
        for bits in 0..8 {
            let (a, b, c) = (bits & 1 == 1, bits & 2 == 2, bits & 4 == 4);
            assert_eq!(all("A|B&C", a, b, c), a || (b && c), "{bits}");
            assert_eq!(all("A+B*C", a, b, c), a || (b && c), "{bits}");
            assert_eq!(all("A B | C", a, b, c), (a && b) || c, "{bits}");
            assert_eq!(all("A'&B | !C", a, b, c), (!a && b) || !c, "{bits}");
            assert_eq!(all("A^B&C", a, b, c), (a != b) && c, "{bits}");
            assert_eq!(all("!(A|B) | 1&C", a, b, c), !(a || b) || c, "{bits}");
        }
    }

    #[test]
    fn garbled_functions_fail() {
        for text in ["", "(D&DE", "D&", "D|&DE", "D)", "D#DE", "2"] {
            assert!(parse(text).is_err(), "{text:?} read");
        }
        let error = parse("(D&DE").unwrap_err().to_string();
        assert!(error.contains("expected )"), "{error}");
    }
}
