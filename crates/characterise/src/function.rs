use std::collections::BTreeMap;

#[derive(Clone, Debug, PartialEq)]
pub enum Expression {
    Constant(bool),
    Pin(String),
    Not(Box<Expression>),
    And(Box<Expression>, Box<Expression>),
    Or(Box<Expression>, Box<Expression>),
    Xor(Box<Expression>, Box<Expression>),
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Sense {
    Positive,
    Negative,
}

impl Sense {
    pub fn liberty(self) -> &'static str {
        match self {
            Sense::Positive => "positive_unate",
            Sense::Negative => "negative_unate",
        }
    }
}

/// An arc from one input to one output, with every side state under which the input moves the output.
#[derive(Clone, Debug, PartialEq)]
pub struct Arc {
    pub input: String,
    pub output: String,
    pub sense: Sense,
    pub side_states: Vec<BTreeMap<String, bool>>,
}

/// Parses a Liberty function: pins, 0 and 1, !, postfix ', &, *, juxtaposition by space, |, +, ^ and parentheses.
pub fn parse(text: &str) -> Result<Expression, String> {
    let tokens = tokenize(text)?;
    let mut parser = Parser { tokens, position: 0 };
    let expression = parser.or()?;
    if parser.position != parser.tokens.len() {
        return Err(format!("function \"{text}\": unexpected \"{}\"", parser.tokens[parser.position]));
    }
    Ok(expression)
}

fn tokenize(text: &str) -> Result<Vec<String>, String> {
    let mut tokens = Vec::new();
    let mut characters = text.chars().peekable();
    while let Some(&character) = characters.peek() {
        if character.is_whitespace() {
            characters.next();
        } else if "!'&*|+^()".contains(character) {
            tokens.push(character.to_string());
            characters.next();
        } else if character.is_ascii_alphanumeric() || character == '_' {
            let mut word = String::new();
            while let Some(&next) = characters.peek() {
                if next.is_ascii_alphanumeric() || next == '_' {
                    word.push(next);
                    characters.next();
                } else {
                    break;
                }
            }
            tokens.push(word);
        } else {
            return Err(format!("function \"{text}\": unexpected character '{character}'"));
        }
    }
    if tokens.is_empty() {
        return Err("function is empty".into());
    }
    Ok(tokens)
}

struct Parser {
    tokens: Vec<String>,
    position: usize,
}

impl Parser {
    fn peek(&self) -> Option<&str> {
        self.tokens.get(self.position).map(String::as_str)
    }

    fn or(&mut self) -> Result<Expression, String> {
        let mut left = self.xor()?;
        while matches!(self.peek(), Some("|") | Some("+")) {
            self.position += 1;
            left = Expression::Or(Box::new(left), Box::new(self.xor()?));
        }
        Ok(left)
    }

    fn xor(&mut self) -> Result<Expression, String> {
        let mut left = self.and()?;
        while self.peek() == Some("^") {
            self.position += 1;
            left = Expression::Xor(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Expression, String> {
        let mut left = self.unary()?;
        loop {
            match self.peek() {
                Some("&") | Some("*") => {
                    self.position += 1;
                    left = Expression::And(Box::new(left), Box::new(self.unary()?));
                }
                Some(token) if token == "!" || token == "(" || is_word(token) => {
                    left = Expression::And(Box::new(left), Box::new(self.unary()?));
                }
                _ => return Ok(left),
            }
        }
    }

    fn unary(&mut self) -> Result<Expression, String> {
        let mut expression = match self.peek() {
            Some("!") => {
                self.position += 1;
                Expression::Not(Box::new(self.unary()?))
            }
            Some("(") => {
                self.position += 1;
                let inner = self.or()?;
                if self.peek() != Some(")") {
                    return Err("function: missing ')'".into());
                }
                self.position += 1;
                inner
            }
            Some("0") => {
                self.position += 1;
                Expression::Constant(false)
            }
            Some("1") => {
                self.position += 1;
                Expression::Constant(true)
            }
            Some(token) if is_word(token) => {
                let pin = token.to_string();
                self.position += 1;
                Expression::Pin(pin)
            }
            Some(token) => return Err(format!("function: unexpected \"{token}\"")),
            None => return Err("function: ends early".into()),
        };
        while self.peek() == Some("'") {
            self.position += 1;
            expression = Expression::Not(Box::new(expression));
        }
        Ok(expression)
    }
}

fn is_word(token: &str) -> bool {
    token.chars().next().is_some_and(|first| first.is_ascii_alphabetic() || first == '_')
}

impl Expression {
    pub fn evaluate(&self, values: &BTreeMap<String, bool>) -> Result<bool, String> {
        Ok(match self {
            Expression::Constant(value) => *value,
            Expression::Pin(pin) => *values.get(pin).ok_or_else(|| format!("function names {pin}, which is not an input"))?,
            Expression::Not(inner) => !inner.evaluate(values)?,
            Expression::And(left, right) => left.evaluate(values)? & right.evaluate(values)?,
            Expression::Or(left, right) => left.evaluate(values)? | right.evaluate(values)?,
            Expression::Xor(left, right) => left.evaluate(values)? ^ right.evaluate(values)?,
        })
    }

    pub fn verilog(&self) -> String {
        match self {
            Expression::Constant(value) => if *value { "1'b1" } else { "1'b0" }.into(),
            Expression::Pin(pin) => pin.clone(),
            Expression::Not(inner) => format!("~{}", inner.verilog_operand()),
            Expression::And(left, right) => format!("{} & {}", left.verilog_operand(), right.verilog_operand()),
            Expression::Or(left, right) => format!("{} | {}", left.verilog_operand(), right.verilog_operand()),
            Expression::Xor(left, right) => format!("{} ^ {}", left.verilog_operand(), right.verilog_operand()),
        }
    }

    fn verilog_operand(&self) -> String {
        match self {
            Expression::Constant(_) | Expression::Pin(_) | Expression::Not(_) => self.verilog(),
            _ => format!("({})", self.verilog()),
        }
    }
}

/// Every assignment of the inputs, the first input as the most significant bit.
pub fn states(inputs: &[String]) -> Vec<BTreeMap<String, bool>> {
    (0..1usize << inputs.len())
        .map(|number| {
            inputs
                .iter()
                .enumerate()
                .map(|(index, pin)| (pin.clone(), number >> (inputs.len() - 1 - index) & 1 == 1))
                .collect()
        })
        .collect()
}

/// A Liberty `when` condition for one state of the inputs, in the order given.
pub fn condition(inputs: &[String], state: &BTreeMap<String, bool>) -> String {
    inputs
        .iter()
        .map(|pin| if state[pin] { pin.clone() } else { format!("!{pin}") })
        .collect::<Vec<_>>()
        .join("&")
}

/// The arcs of one output, with the side states of each input that move it.
pub fn arcs(output: &str, function: &Expression, inputs: &[String]) -> Result<Vec<Arc>, String> {
    let mut arcs = Vec::new();
    for input in inputs {
        let others: Vec<String> = inputs.iter().filter(|pin| *pin != input).cloned().collect();
        let mut senses = Vec::new();
        let mut side_states = Vec::new();
        for side in states(&others) {
            let mut low = side.clone();
            low.insert(input.clone(), false);
            let mut high = side.clone();
            high.insert(input.clone(), true);
            let (from, to) = (function.evaluate(&low)?, function.evaluate(&high)?);
            if from != to {
                senses.push(if to { Sense::Positive } else { Sense::Negative });
                side_states.push(side);
            }
        }
        let Some(&sense) = senses.first() else { continue };
        if senses.iter().any(|other| *other != sense) {
            return Err(format!("{output}: the arc from {input} is not unate, which the characteriser does not handle"));
        }
        arcs.push(Arc { input: input.clone(), output: output.into(), sense, side_states });
    }
    Ok(arcs)
}
