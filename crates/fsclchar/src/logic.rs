//! Output functions of the library file: expressions over the true pins of
//! a cell's input pairs with `!`, `&`, `|`, `^` and parentheses.
//!
//! Liberty binds `^` tighter than `&` and Verilog the other way round, so
//! different binary operators may only be mixed through parentheses. The
//! text written to both views is the expression with exactly those
//! parentheses, which reads the same in either language.

use std::fmt;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Op {
    And,
    Or,
    Xor,
}

impl Op {
    fn symbol(self) -> char {
        match self {
            Op::And => '&',
            Op::Or => '|',
            Op::Xor => '^',
        }
    }

    fn from(c: char) -> Option<Op> {
        match c {
            '&' => Some(Op::And),
            '|' => Some(Op::Or),
            '^' => Some(Op::Xor),
            _ => None,
        }
    }
}

/// A parsed function. Pins are indices into the cell's input pairs.
#[derive(Debug, Clone, PartialEq, Eq)]
pub enum Expr {
    Pin(usize, String),
    Not(Box<Expr>),
    Binary(Op, Box<Expr>, Box<Expr>),
}

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Name(String),
    Not,
    Op(Op),
    Open,
    Close,
}

fn tokens(text: &str) -> Result<Vec<(Token, usize)>, String> {
    let chars: Vec<char> = text.chars().collect();
    let mut out = Vec::new();
    let mut i = 0;
    while i < chars.len() {
        let c = chars[i];
        if c.is_whitespace() {
            i += 1;
        } else if c.is_ascii_alphabetic() || c == '_' {
            let start = i;
            while i < chars.len() && (chars[i].is_ascii_alphanumeric() || chars[i] == '_') {
                i += 1;
            }
            out.push((Token::Name(chars[start..i].iter().collect()), start));
        } else {
            let token = match c {
                '!' => Token::Not,
                '(' => Token::Open,
                ')' => Token::Close,
                _ => Token::Op(Op::from(c).ok_or_else(|| format!("{c:?} at column {} is not an operator", i + 1))?),
            };
            out.push((token, i));
            i += 1;
        }
    }
    Ok(out)
}

struct Parser<'a> {
    tokens: Vec<(Token, usize)>,
    at: usize,
    pins: &'a [String],
}

impl Parser<'_> {
    fn column(&self) -> String {
        match self.tokens.get(self.at) {
            Some((_, c)) => format!("column {}", c + 1),
            None => "the end".to_string(),
        }
    }

    /// operand (op operand)*, with one operator throughout
    fn binary(&mut self) -> Result<Expr, String> {
        let mut left = self.unary()?;
        let mut chain: Option<Op> = None;
        while let Some((Token::Op(op), _)) = self.tokens.get(self.at) {
            let op = *op;
            if chain.is_some_and(|c| c != op) {
                return Err(format!(
                    "{} mixes {} and {} without parentheses",
                    self.column(),
                    chain.map(Op::symbol).unwrap_or(' '),
                    op.symbol()
                ));
            }
            chain = Some(op);
            self.at += 1;
            let right = self.unary()?;
            left = Expr::Binary(op, Box::new(left), Box::new(right));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expr, String> {
        let place = self.column();
        match self.tokens.get(self.at).cloned() {
            Some((Token::Not, _)) => {
                self.at += 1;
                Ok(Expr::Not(Box::new(self.unary()?)))
            }
            Some((Token::Open, _)) => {
                self.at += 1;
                let inner = self.binary()?;
                match self.tokens.get(self.at) {
                    Some((Token::Close, _)) => {
                        self.at += 1;
                        Ok(inner)
                    }
                    _ => Err(format!("{} needs a closing parenthesis", self.column())),
                }
            }
            Some((Token::Name(name), _)) => {
                self.at += 1;
                let index = self
                    .pins
                    .iter()
                    .position(|p| *p == name)
                    .ok_or_else(|| format!("{name} is not the true pin of an input pair"))?;
                Ok(Expr::Pin(index, name))
            }
            _ => Err(format!("{place} needs a pin, ! or (")),
        }
    }
}

/// Parses `text` over the true pins `pins`.
pub fn parse(text: &str, pins: &[String]) -> Result<Expr, String> {
    let mut parser = Parser { tokens: tokens(text)?, at: 0, pins };
    let expr = parser.binary()?;
    if parser.at != parser.tokens.len() {
        return Err(format!("{} is past the end of the expression", parser.column()));
    }
    Ok(expr)
}

impl Expr {
    /// The value in `state`, whose bit i is the level of input pair i.
    pub fn value(&self, state: u32) -> bool {
        match self {
            Expr::Pin(i, _) => state >> i & 1 == 1,
            Expr::Not(e) => !e.value(state),
            Expr::Binary(op, a, b) => {
                let (a, b) = (a.value(state), b.value(state));
                match op {
                    Op::And => a && b,
                    Op::Or => a || b,
                    Op::Xor => a != b,
                }
            }
        }
    }

    /// The pin that the expression is, or whose inverse it is: (pair, positive).
    pub fn single(&self) -> Option<(usize, bool)> {
        match self {
            Expr::Pin(i, _) => Some((*i, true)),
            Expr::Not(e) => match e.as_ref() {
                Expr::Pin(i, _) => Some((*i, false)),
                _ => None,
            },
            Expr::Binary(..) => None,
        }
    }

    fn operand(&self, f: &mut fmt::Formatter<'_>, parent: Option<Op>) -> fmt::Result {
        match self {
            Expr::Binary(op, ..) if parent != Some(*op) => write!(f, "({self})"),
            _ => write!(f, "{self}"),
        }
    }
}

impl fmt::Display for Expr {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Expr::Pin(_, name) => write!(f, "{name}"),
            Expr::Not(e) => {
                write!(f, "!")?;
                e.operand(f, None)
            }
            Expr::Binary(op, a, b) => {
                a.operand(f, Some(*op))?;
                write!(f, " {} ", op.symbol())?;
                b.operand(f, Some(*op))
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn pins() -> Vec<String> {
        ["A", "B", "C"].iter().map(|p| p.to_string()).collect()
    }

    #[test]
    fn reads_and_writes_the_library_functions() {
        for (text, written) in [
            ("A", "A"),
            ("!A", "!A"),
            ("A^B", "A ^ B"),
            ("!(A ^ B)", "!(A ^ B)"),
            ("(A & B) | (C & (A ^ B))", "(A & B) | (C & (A ^ B))"),
            ("!((A & B) | (C & (A ^ B)))", "!((A & B) | (C & (A ^ B)))"),
            ("A & (B & C)", "A & B & C"),
            ("!!A", "!!A"),
        ] {
            assert_eq!(parse(text, &pins()).unwrap().to_string(), written, "{text}");
        }
    }

    #[test]
    fn values_over_every_state() {
        let carry = parse("(A & B) | (C & (A ^ B))", &pins()).unwrap();
        let ones: Vec<u32> = (0..8).filter(|&s| carry.value(s)).collect();
        assert_eq!(ones, vec![3, 5, 6, 7]);
        let xnor = parse("!(A ^ B)", &pins()).unwrap();
        assert_eq!((0..4).map(|s| xnor.value(s)).collect::<Vec<_>>(), vec![true, false, false, true]);
        assert_eq!(parse("!B", &pins()).unwrap().single(), Some((1, false)));
        assert_eq!(carry.single(), None);
    }

    #[test]
    fn garbled_functions_and_unknown_pins_fail() {
        for (text, says) in [
            ("A & D", "D is not the true pin"),
            ("A_N", "A_N is not the true pin"),
            ("A &", "the end needs a pin"),
            ("(A ^ B", "closing parenthesis"),
            ("A B", "column 3 is past the end"),
            ("A + B", "'+' at column 3"),
            ("A & B ^ C", "mixes & and ^"),
            ("", "needs a pin"),
        ] {
            let e = parse(text, &pins()).unwrap_err();
            assert!(e.contains(says), "{text}: {e}");
        }
    }
}
