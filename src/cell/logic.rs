use anyhow::{Result, bail};
use std::collections::BTreeSet;

pub const MAX_INPUTS: usize = 20;

/// rows[v] is the output for input vector v, where bit i of v is inputs[i].
#[derive(Clone, Debug, PartialEq)]
pub struct TruthTable {
    pub inputs: Vec<String>,
    pub rows: Vec<bool>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Sense {
    PositiveUnate,
    NegativeUnate,
    NonUnate,
}

// TRUTH TABLES
impl TruthTable {
    pub fn new(inputs: Vec<String>, rows: Vec<bool>) -> Result<TruthTable> {
        let table = TruthTable { inputs, rows };
        table.check()?;
        Ok(table)
    }

    fn check(&self) -> Result<()> {
        if self.inputs.len() > MAX_INPUTS {
            bail!(
                "truth table has {} inputs, over the limit of {}",
                self.inputs.len(),
                MAX_INPUTS
            );
        }
        for (k, name) in self.inputs.iter().enumerate() {
            if self.inputs[..k].contains(name) {
                bail!("truth table names input {name} twice");
            }
        }
        let expected = 1usize << self.inputs.len();
        if self.rows.len() != expected {
            bail!(
                "truth table of {} inputs has {} rows, expected {}",
                self.inputs.len(),
                self.rows.len(),
                expected
            );
        }
        Ok(())
    }

    fn bit(&self, pin: &str) -> Result<usize> {
        self.check()?;
        match self.inputs.iter().position(|name| name == pin) {
            Some(bit) => Ok(bit),
            None => bail!(
                "pin {pin} is not an input of the truth table ({})",
                self.inputs.join(", ")
            ),
        }
    }

    pub fn function(&self) -> String {
        let width = self.inputs.len().min(MAX_INPUTS);
        let ones: Vec<usize> = self
            .rows
            .iter()
            .take(1 << width)
            .enumerate()
            .filter(|(_, out)| **out)
            .map(|(v, _)| v)
            .collect();
        if ones.is_empty() {
            return "0".to_string();
        }
        if ones.len() == 1 << width {
            return "1".to_string();
        }

        let primes = prime_implicants(&ones, width);
        let mut terms = minimum_cover(&primes, &ones);
        terms.sort_by_key(|cube| cube.order_key(width));

        terms
            .iter()
            .map(|cube| {
                let literals: Vec<String> = (0..width)
                    .filter(|&bit| cube.care >> bit & 1 == 1)
                    .map(|bit| {
                        let name = &self.inputs[bit];
                        if cube.value >> bit & 1 == 1 {
                            name.clone()
                        } else {
                            format!("!{name}")
                        }
                    })
                    .collect();
                format!("({})", literals.join("&"))
            })
            .collect::<Vec<_>>()
            .join(" | ")
    }

    pub fn sense(&self, pin: &str) -> Result<Sense> {
        let bit = self.bit(pin)?;
        let mut rises = false;
        let mut falls = false;
        for v in (0..self.rows.len()).filter(|v| v >> bit & 1 == 0) {
            match (self.rows[v], self.rows[v | 1 << bit]) {
                (false, true) => rises = true,
                (true, false) => falls = true,
                _ => {}
            }
        }
        match (rises, falls) {
            (true, false) => Ok(Sense::PositiveUnate),
            (false, true) => Ok(Sense::NegativeUnate),
            (true, true) => Ok(Sense::NonUnate),
            (false, false) => bail!("output does not depend on pin {pin}"),
        }
    }

    pub fn sensitising_states(&self, pin: &str) -> Result<Vec<usize>> {
        let bit = self.bit(pin)?;
        Ok((0..self.rows.len())
            .filter(|v| v >> bit & 1 == 0)
            .filter(|&v| self.rows[v] != self.rows[v | 1 << bit])
            .collect())
    }
}

// QUINE-MCCLUSKEY
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
struct Cube {
    care: u32,
    value: u32,
}

impl Cube {
    fn covers(&self, minterm: usize) -> bool {
        minterm as u32 & self.care == self.value
    }

    fn literals(&self) -> u32 {
        self.care.count_ones()
    }

    // kit term order
    fn order_key(&self, width: usize) -> Vec<(usize, u32)> {
        (0..width)
            .filter(|&bit| self.care >> bit & 1 == 1)
            .map(|bit| (bit, self.value >> bit & 1))
            .collect()
    }
}

fn prime_implicants(ones: &[usize], width: usize) -> Vec<Cube> {
    let full = if width == 32 { u32::MAX } else { (1u32 << width) - 1 };
    let mut current: BTreeSet<Cube> = ones
        .iter()
        .map(|&v| Cube {
            care: full,
            value: v as u32,
        })
        .collect();
    let mut primes = BTreeSet::new();

    while !current.is_empty() {
        let list: Vec<Cube> = current.iter().copied().collect();
        let mut merged = vec![false; list.len()];
        let mut next = BTreeSet::new();
        for a in 0..list.len() {
            for b in a + 1..list.len() {
                if list[a].care != list[b].care {
                    continue;
                }
                let difference = list[a].value ^ list[b].value;
                if difference.count_ones() == 1 {
                    next.insert(Cube {
                        care: list[a].care & !difference,
                        value: list[a].value & !difference,
                    });
                    merged[a] = true;
                    merged[b] = true;
                }
            }
        }
        primes.extend(list.iter().zip(&merged).filter(|(_, m)| !**m).map(|(cube, _)| *cube));
        current = next;
    }
    primes.into_iter().collect()
}

// fewest terms, then fewest literals
fn minimum_cover(primes: &[Cube], ones: &[usize]) -> Vec<Cube> {
    struct Search<'a> {
        primes: &'a [Cube],
        ones: &'a [usize],
        best: Option<(usize, u32, Vec<usize>)>,
    }

    impl Search<'_> {
        fn cost(&self, chosen: &[usize]) -> (usize, u32) {
            (chosen.len(), chosen.iter().map(|&k| self.primes[k].literals()).sum())
        }

        fn run(&mut self, chosen: &mut Vec<usize>) {
            let cost = self.cost(chosen);
            if let Some((terms, literals, _)) = &self.best
                && cost >= (*terms, *literals)
            {
                return;
            }

            // hardest uncovered minterm
            let uncovered = self
                .ones
                .iter()
                .filter(|&&m| !chosen.iter().any(|&k| self.primes[k].covers(m)))
                .min_by_key(|&&m| self.primes.iter().filter(|p| p.covers(m)).count());
            let Some(&minterm) = uncovered else {
                self.best = Some((cost.0, cost.1, chosen.clone()));
                return;
            };

            let mut options: Vec<usize> = (0..self.primes.len())
                .filter(|&k| self.primes[k].covers(minterm))
                .collect();
            options.sort_by_key(|&k| self.primes[k].literals());
            for k in options {
                chosen.push(k);
                self.run(chosen);
                chosen.pop();
            }
        }
    }

    let mut search = Search {
        primes,
        ones,
        best: None,
    };
    search.run(&mut Vec::new());
    let chosen = search.best.map(|(_, _, chosen)| chosen).unwrap_or_default();
    chosen.into_iter().map(|k| primes[k]).collect()
}

// EXPRESSIONS
#[derive(Clone, Debug, PartialEq)]
pub enum Expr {
    Constant(bool),
    Pin(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

impl Expr {
    pub fn eval(&self, values: &dyn Fn(&str) -> Option<bool>) -> Result<bool> {
        Ok(match self {
            Expr::Constant(value) => *value,
            Expr::Pin(name) => match values(name) {
                Some(value) => value,
                None => bail!("function uses pin {name}, which has no value"),
            },
            Expr::Not(inner) => !inner.eval(values)?,
            Expr::And(left, right) => left.eval(values)? & right.eval(values)?,
            Expr::Or(left, right) => left.eval(values)? | right.eval(values)?,
            Expr::Xor(left, right) => left.eval(values)? ^ right.eval(values)?,
        })
    }
}

pub fn truth_table_of(expr: &Expr, inputs: &[String]) -> Result<TruthTable> {
    let mut table = TruthTable {
        inputs: inputs.to_vec(),
        rows: Vec::new(),
    };
    if inputs.len() > MAX_INPUTS {
        bail!("{} inputs, over the limit of {}", inputs.len(), MAX_INPUTS);
    }
    for v in 0..1usize << inputs.len() {
        let lookup = |name: &str| {
            inputs
                .iter()
                .position(|input| input == name)
                .map(|bit| v >> bit & 1 == 1)
        };
        table.rows.push(expr.eval(&lookup)?);
    }
    table.check()?;
    Ok(table)
}

// PARSER
#[derive(Clone, Debug, PartialEq)]
enum Token {
    Name(String),
    Constant(bool),
    Open,
    Close,
    Not,
    Prime,
    And,
    Or,
    Xor,
}

fn tokens(text: &str) -> Result<Vec<Token>> {
    let characters: Vec<char> = text.chars().collect();
    let mut list = Vec::new();
    let mut k = 0;
    while k < characters.len() {
        let c = characters[k];
        let token = match c {
            _ if c.is_whitespace() => {
                k += 1;
                continue;
            }
            '(' => Token::Open,
            ')' => Token::Close,
            '!' => Token::Not,
            '\'' => Token::Prime,
            '&' | '*' => Token::And,
            '|' | '+' => Token::Or,
            '^' => Token::Xor,
            '0' | '1' if !characters.get(k + 1).is_some_and(|n| is_name_character(*n)) => Token::Constant(c == '1'),
            _ if c.is_ascii_alphabetic() || c == '_' => {
                let start = k;
                while k < characters.len() && is_name_character(characters[k]) {
                    k += 1;
                }
                list.push(Token::Name(characters[start..k].iter().collect()));
                continue;
            }
            _ => bail!("unexpected character {c:?} at position {k} in function {text:?}"),
        };
        list.push(token);
        k += 1;
    }
    Ok(list)
}

fn is_name_character(c: char) -> bool {
    c.is_ascii_alphanumeric() || matches!(c, '_' | '[' | ']' | '.')
}

struct Parser<'a> {
    text: &'a str,
    tokens: Vec<Token>,
    position: usize,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.position)
    }

    fn fail<T>(&self, expected: &str) -> Result<T> {
        match self.peek() {
            Some(token) => bail!("expected {expected} but found {token:?} in function {:?}", self.text),
            None => bail!("expected {expected} but the function {:?} ends", self.text),
        }
    }

    /// Liberty binds inversion first, then XOR, then AND, then OR, so XOR is tighter than AND.
    fn or(&mut self) -> Result<Expr> {
        let mut left = self.and()?;
        while self.peek() == Some(&Token::Or) {
            self.position += 1;
            left = Expr::Or(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Expr> {
        let mut left = self.xor()?;
        loop {
            match self.peek() {
                Some(Token::And) => self.position += 1,
                Some(Token::Name(_) | Token::Constant(_) | Token::Open | Token::Not) => {}
                _ => return Ok(left),
            }
            left = Expr::And(Box::new(left), Box::new(self.xor()?));
        }
    }

    fn xor(&mut self) -> Result<Expr> {
        let mut left = self.unary()?;
        while self.peek() == Some(&Token::Xor) {
            self.position += 1;
            left = Expr::Xor(Box::new(left), Box::new(self.unary()?));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expr> {
        if self.peek() == Some(&Token::Not) {
            self.position += 1;
            return Ok(Expr::Not(Box::new(self.unary()?)));
        }
        let mut operand = self.primary()?;
        while self.peek() == Some(&Token::Prime) {
            self.position += 1;
            operand = Expr::Not(Box::new(operand));
        }
        Ok(operand)
    }

    fn primary(&mut self) -> Result<Expr> {
        let operand = match self.peek().cloned() {
            Some(Token::Name(name)) => Expr::Pin(name),
            Some(Token::Constant(value)) => Expr::Constant(value),
            Some(Token::Open) => {
                self.position += 1;
                let inner = self.or()?;
                if self.peek() != Some(&Token::Close) {
                    return self.fail("')'");
                }
                inner
            }
            _ => return self.fail("a pin, a constant or '('"),
        };
        self.position += 1;
        Ok(operand)
    }
}

pub fn parse_function(text: &str) -> Result<Expr> {
    let mut parser = Parser {
        text,
        tokens: tokens(text)?,
        position: 0,
    };
    let expr = parser.or()?;
    if parser.position != parser.tokens.len() {
        return parser.fail("an operator or the end");
    }
    Ok(expr)
}
