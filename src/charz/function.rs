// Liberty function expressions

use anyhow::{Result, anyhow, bail};
use std::collections::BTreeMap;

#[derive(Debug, Clone, PartialEq)]
pub enum Expr {
    Constant(bool),
    Pin(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Name(String),
    Not,
    Prime,
    And,
    Or,
    Xor,
    Open,
    Close,
}

fn tokens(text: &str) -> Result<Vec<Token>> {
    let mut out = Vec::new();
    let mut chars = text.chars().peekable();
    while let Some(&c) = chars.peek() {
        match c {
            ' ' | '\t' => {
                chars.next();
            }
            '!' => {
                chars.next();
                out.push(Token::Not);
            }
            '\'' => {
                chars.next();
                out.push(Token::Prime);
            }
            '&' | '*' => {
                chars.next();
                out.push(Token::And);
            }
            '|' | '+' => {
                chars.next();
                out.push(Token::Or);
            }
            '^' => {
                chars.next();
                out.push(Token::Xor);
            }
            '(' => {
                chars.next();
                out.push(Token::Open);
            }
            ')' => {
                chars.next();
                out.push(Token::Close);
            }
            c if c.is_ascii_alphanumeric() || c == '_' => {
                let mut name = String::new();
                while let Some(&c) = chars.peek() {
                    if c.is_ascii_alphanumeric() || c == '_' || c == '[' || c == ']' {
                        name.push(c);
                        chars.next();
                    } else {
                        break;
                    }
                }
                out.push(Token::Name(name));
            }
            other => bail!("function `{text}`: unexpected character `{other}`"),
        }
    }
    Ok(out)
}

struct Parser {
    tokens: Vec<Token>,
    at: usize,
}

impl Parser {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.at)
    }

    fn next(&mut self) -> Option<Token> {
        let token = self.tokens.get(self.at).cloned();
        self.at += 1;
        token
    }

    // Precedence from low to high: | then ^ then & then ! and '
    fn or(&mut self) -> Result<Expr> {
        let mut left = self.xor()?;
        while self.peek() == Some(&Token::Or) {
            self.next();
            left = Expr::Or(Box::new(left), Box::new(self.xor()?));
        }
        Ok(left)
    }

    fn xor(&mut self) -> Result<Expr> {
        let mut left = self.and()?;
        while self.peek() == Some(&Token::Xor) {
            self.next();
            left = Expr::Xor(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Expr> {
        let mut left = self.unary()?;
        while self.peek() == Some(&Token::And) {
            self.next();
            left = Expr::And(Box::new(left), Box::new(self.unary()?));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expr> {
        let mut expr = match self.next() {
            Some(Token::Not) => Expr::Not(Box::new(self.unary()?)),
            Some(Token::Open) => {
                let inner = self.or()?;
                if self.next() != Some(Token::Close) {
                    bail!("unbalanced parenthesis");
                }
                inner
            }
            Some(Token::Name(name)) if name == "0" => Expr::Constant(false),
            Some(Token::Name(name)) if name == "1" => Expr::Constant(true),
            Some(Token::Name(name)) => Expr::Pin(name),
            Some(other) => bail!("unexpected {other:?}"),
            None => bail!("the expression ends early"),
        };
        while self.peek() == Some(&Token::Prime) {
            self.next();
            expr = Expr::Not(Box::new(expr));
        }
        Ok(expr)
    }
}

impl Expr {
    /// Parse a Liberty function; juxtaposition as AND is not accepted
    pub fn parse(text: &str) -> Result<Expr> {
        let mut parser = Parser { tokens: tokens(text)?, at: 0 };
        let expr = parser.or().map_err(|e| anyhow!("function `{text}`: {e}"))?;
        if parser.at != parser.tokens.len() {
            bail!("function `{text}`: unexpected {:?}", parser.tokens[parser.at]);
        }
        Ok(expr)
    }

    pub fn eval(&self, values: &BTreeMap<String, bool>) -> Result<bool> {
        Ok(match self {
            Expr::Constant(value) => *value,
            Expr::Pin(name) => *values.get(name).ok_or_else(|| anyhow!("no value for pin {name}"))?,
            Expr::Not(inner) => !inner.eval(values)?,
            Expr::And(a, b) => a.eval(values)? && b.eval(values)?,
            Expr::Or(a, b) => a.eval(values)? || b.eval(values)?,
            Expr::Xor(a, b) => a.eval(values)? ^ b.eval(values)?,
        })
    }

    pub fn pins(&self) -> Vec<String> {
        let mut names = Vec::new();
        self.collect(&mut names);
        names.sort();
        names.dedup();
        names
    }

    fn collect(&self, names: &mut Vec<String>) {
        match self {
            Expr::Constant(_) => {}
            Expr::Pin(name) => names.push(name.clone()),
            Expr::Not(inner) => inner.collect(names),
            Expr::And(a, b) | Expr::Or(a, b) | Expr::Xor(a, b) => {
                a.collect(names);
                b.collect(names);
            }
        }
    }
}

/// Every assignment of the named inputs, in binary order with the first name as the highest bit
pub fn states(inputs: &[String]) -> Vec<BTreeMap<String, bool>> {
    let count = inputs.len();
    (0..1usize << count)
        .map(|code| {
            inputs
                .iter()
                .enumerate()
                .map(|(i, name)| (name.clone(), code >> (count - 1 - i) & 1 == 1))
                .collect()
        })
        .collect()
}

/// How the output follows one input, with the other inputs held as given
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Sense {
    Positive,
    Negative,
    None,
}

pub fn sense(expr: &Expr, pin: &str, side: &BTreeMap<String, bool>) -> Result<Sense> {
    let mut state = side.clone();
    state.insert(pin.to_string(), false);
    let low = expr.eval(&state)?;
    state.insert(pin.to_string(), true);
    let high = expr.eval(&state)?;
    Ok(match (low, high) {
        (false, true) => Sense::Positive,
        (true, false) => Sense::Negative,
        _ => Sense::None,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn state(pairs: &[(&str, bool)]) -> BTreeMap<String, bool> {
        pairs.iter().map(|(n, v)| (n.to_string(), *v)).collect()
    }

    #[test]
    fn isolation_functions_evaluate() {
        eprintln!("function: kit forms of the isolation and buffer functions");
        let and_not = Expr::parse("(A&!SLEEP)").unwrap();
        let star = Expr::parse("A*!SLEEP").unwrap();
        for a in [false, true] {
            for sleep in [false, true] {
                let s = state(&[("A", a), ("SLEEP", sleep)]);
                assert_eq!(and_not.eval(&s).unwrap(), a && !sleep);
                assert_eq!(star.eval(&s).unwrap(), a && !sleep);
            }
        }
        assert_eq!(and_not.pins(), ["A", "SLEEP"]);
        let inverter = Expr::parse("A'").unwrap();
        assert!(inverter.eval(&state(&[("A", false)])).unwrap());
    }

    #[test]
    fn precedence_and_parentheses() {
        eprintln!("function: AND binds tighter than OR, parentheses override");
        let e = Expr::parse("A+B&C").unwrap();
        assert!(e.eval(&state(&[("A", true), ("B", false), ("C", false)])).unwrap());
        let e = Expr::parse("(A+B)&C").unwrap();
        assert!(!e.eval(&state(&[("A", true), ("B", false), ("C", false)])).unwrap());
        let e = Expr::parse("A^B").unwrap();
        assert!(!e.eval(&state(&[("A", true), ("B", true)])).unwrap());
    }

    #[test]
    fn garbled_functions_fail() {
        eprintln!("function: garbled text and a missing pin value fail");
        for text in ["", "(A&B", "A&", "A B", "A$B", ")"] {
            assert!(Expr::parse(text).is_err(), "{text}");
        }
        let e = Expr::parse("A&B").unwrap();
        assert!(e.eval(&state(&[("A", true)])).is_err());
    }

    #[test]
    fn senses_follow_the_side_inputs() {
        eprintln!("function: sense of each input of A&!SLEEP");
        let e = Expr::parse("A&!SLEEP").unwrap();
        assert_eq!(sense(&e, "A", &state(&[("SLEEP", false)])).unwrap(), Sense::Positive);
        assert_eq!(sense(&e, "A", &state(&[("SLEEP", true)])).unwrap(), Sense::None);
        assert_eq!(sense(&e, "SLEEP", &state(&[("A", true)])).unwrap(), Sense::Negative);
    }

    #[test]
    fn states_count_in_binary() {
        let all = states(&["A".into(), "B".into()]);
        assert_eq!(all.len(), 4);
        assert_eq!(all[1], state(&[("A", false), ("B", true)]));
        assert_eq!(all[2], state(&[("A", true), ("B", false)]));
    }
}
