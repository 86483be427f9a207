use anyhow::{bail, Result};
use std::collections::BTreeMap;

#[derive(Debug, Clone, PartialEq)]
pub enum Expr {
    Pin(String),
    Constant(bool),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

/// Pin values by name
pub type State = BTreeMap<String, bool>;

impl Expr {
    /// Reads a Liberty or signoff function: names, 0, 1, !, ', &, |, ^ and parentheses
    pub fn parse(text: &str) -> Result<Expr> {
        let tokens = tokenize(text)?;
        let mut parser = Parser { tokens: &tokens, position: 0 };
        let expr = parser.or()?;
        if parser.position != tokens.len() {
            bail!("'{text}' has more after position {}", parser.position);
        }
        Ok(expr)
    }

    pub fn eval(&self, state: &State) -> Result<bool> {
        Ok(match self {
            Expr::Pin(name) => match state.get(name) {
                Some(value) => *value,
                None => bail!("no value for {name}"),
            },
            Expr::Constant(value) => *value,
            Expr::Not(inner) => !inner.eval(state)?,
            Expr::And(left, right) => left.eval(state)? && right.eval(state)?,
            Expr::Or(left, right) => left.eval(state)? || right.eval(state)?,
            Expr::Xor(left, right) => left.eval(state)? ^ right.eval(state)?,
        })
    }
}

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Name(String),
    Not,
    Postfix,
    And,
    Or,
    Xor,
    Open,
    Close,
}

fn tokenize(text: &str) -> Result<Vec<Token>> {
    let mut tokens = Vec::new();
    let mut chars = text.chars().peekable();
    while let Some(&c) = chars.peek() {
        if c.is_whitespace() {
            chars.next();
            continue;
        }
        if c.is_ascii_alphanumeric() || c == '_' {
            let mut name = String::new();
            while let Some(&c) = chars.peek() {
                if c.is_ascii_alphanumeric() || c == '_' {
                    name.push(c);
                    chars.next();
                } else {
                    break;
                }
            }
            tokens.push(Token::Name(name));
            continue;
        }
        tokens.push(match c {
            '!' => Token::Not,
            '\'' => Token::Postfix,
            '&' | '*' => Token::And,
            '|' | '+' => Token::Or,
            '^' => Token::Xor,
            '(' => Token::Open,
            ')' => Token::Close,
            _ => bail!("'{text}' holds '{c}', which is no operator"),
        });
        chars.next();
    }
    if tokens.is_empty() {
        bail!("the expression is empty");
    }
    Ok(tokens)
}

struct Parser<'a> {
    tokens: &'a [Token],
    position: usize,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.position)
    }

    fn or(&mut self) -> Result<Expr> {
        let mut left = self.xor()?;
        while self.peek() == Some(&Token::Or) {
            self.position += 1;
            left = Expr::Or(Box::new(left), Box::new(self.xor()?));
        }
        Ok(left)
    }

    fn xor(&mut self) -> Result<Expr> {
        let mut left = self.and()?;
        while self.peek() == Some(&Token::Xor) {
            self.position += 1;
            left = Expr::Xor(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Expr> {
        let mut left = self.unary()?;
        while self.peek() == Some(&Token::And) {
            self.position += 1;
            left = Expr::And(Box::new(left), Box::new(self.unary()?));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expr> {
        let mut expr = match self.peek().cloned() {
            Some(Token::Not) => {
                self.position += 1;
                Expr::Not(Box::new(self.unary()?))
            }
            Some(Token::Open) => {
                self.position += 1;
                let inner = self.or()?;
                if self.peek() != Some(&Token::Close) {
                    bail!("a '(' is not closed");
                }
                self.position += 1;
                inner
            }
            Some(Token::Name(name)) => {
                self.position += 1;
                match name.as_str() {
                    "0" => Expr::Constant(false),
                    "1" => Expr::Constant(true),
                    _ if name.chars().next().is_some_and(|c| c.is_ascii_digit()) => bail!("'{name}' is no pin name"),
                    _ => Expr::Pin(name),
                }
            }
            Some(token) => bail!("{token:?} stands where a name is expected"),
            None => bail!("the expression ends where a name is expected"),
        };
        while self.peek() == Some(&Token::Postfix) {
            self.position += 1;
            expr = Expr::Not(Box::new(expr));
        }
        Ok(expr)
    }
}

/// A differential input: the true pin and its complement, which always switch together
#[derive(Debug, Clone, PartialEq)]
pub struct Pair {
    pub pin: String,
    pub complement: String,
}

/// The pairs of a legal-state expression, which must be an AND of XORs of two pins
pub fn pairs(legal: &str) -> Result<Vec<Pair>> {
    let expr = Expr::parse(legal)?;
    let mut terms = Vec::new();
    and_terms(&expr, &mut terms);
    let mut pairs = Vec::new();
    for term in terms {
        match term {
            Expr::Xor(left, right) => match (left.as_ref(), right.as_ref()) {
                (Expr::Pin(pin), Expr::Pin(complement)) if pin != complement => {
                    pairs.push(Pair { pin: pin.clone(), complement: complement.clone() })
                }
                _ => bail!("legal = '{legal}': each term must be 'PIN ^ PIN_N'"),
            },
            _ => bail!("legal = '{legal}': each term must be 'PIN ^ PIN_N'"),
        }
    }
    let mut seen: Vec<&String> = pairs.iter().flat_map(|pair| [&pair.pin, &pair.complement]).collect();
    let count = seen.len();
    seen.sort();
    seen.dedup();
    if seen.len() != count {
        bail!("legal = '{legal}' names a pin twice");
    }
    Ok(pairs)
}

fn and_terms<'a>(expr: &'a Expr, terms: &mut Vec<&'a Expr>) {
    match expr {
        Expr::And(left, right) => {
            and_terms(left, terms);
            and_terms(right, terms);
        }
        _ => terms.push(expr),
    }
}

/// Every assignment of the pairs, as pin values, in counting order with the first pair slowest
pub fn assignments(pairs: &[&Pair]) -> Vec<State> {
    let mut states = Vec::new();
    for code in 0..(1u32 << pairs.len()) {
        let mut state = State::new();
        for (index, pair) in pairs.iter().enumerate() {
            let value = code >> (pairs.len() - 1 - index) & 1 == 1;
            state.insert(pair.pin.clone(), value);
            state.insert(pair.complement.clone(), !value);
        }
        states.push(state);
    }
    states
}

/// A Liberty `when` string for a state
pub fn when(state: &State) -> String {
    state
        .iter()
        .map(|(pin, value)| if *value { pin.clone() } else { format!("!{pin}") })
        .collect::<Vec<_>>()
        .join(" & ")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn state(values: &[(&str, bool)]) -> State {
        values.iter().map(|(name, value)| (name.to_string(), *value)).collect()
    }

    #[test]
    fn precedence_follows_liberty() {
        let expr = Expr::parse("A & !B | C ^ D'").unwrap();
        let values = state(&[("A", true), ("B", false), ("C", false), ("D", true)]);
        assert!(expr.eval(&values).unwrap());
        let values = state(&[("A", false), ("B", false), ("C", true), ("D", false)]);
        assert!(!expr.eval(&values).unwrap());
    }

    #[test]
    fn garbled_expressions_are_refused() {
        for text in ["", "A &", "(A", "A $ B", "A B", "2A"] {
            assert!(Expr::parse(text).is_err(), "{text}");
        }
    }

    #[test]
    fn a_missing_pin_is_an_error_and_not_false() {
        assert!(Expr::parse("A & B").unwrap().eval(&state(&[("A", true)])).is_err());
    }

    #[test]
    fn legal_pairs_of_a_latch() {
        let found = pairs("(D ^ D_N) & (CLK ^ CLK_N)").unwrap();
        assert_eq!(found.len(), 2);
        assert_eq!(found[1], Pair { pin: "CLK".into(), complement: "CLK_N".into() });
    }

    #[test]
    fn legal_must_be_pairs() {
        for text in ["A | A_N", "(A ^ A_N) | (B ^ B_N)", "A ^ A", "(A ^ A_N) & (A ^ B)", "A ^ !A_N"] {
            assert!(pairs(text).is_err(), "{text}");
        }
    }

    #[test]
    fn assignments_keep_pairs_complementary() {
        let found = pairs("(D ^ D_N) & (CLK ^ CLK_N)").unwrap();
        let states = assignments(&found.iter().collect::<Vec<_>>());
        assert_eq!(states.len(), 4);
        for state in &states {
            assert_ne!(state["D"], state["D_N"]);
            assert_ne!(state["CLK"], state["CLK_N"]);
        }
        assert_eq!(when(&states[1]), "CLK & !CLK_N & !D & D_N");
    }
}
