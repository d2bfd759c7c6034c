// Cell arcs and side inputs

use std::collections::HashMap;
use std::fmt;
use std::path::PathBuf;

use super::liberty::{Attribute, Group, Liberty, LibertyError};

// Boolean functions

/// A Liberty Boolean function. Negation binds tightest, then AND, then XOR,
/// then OR, so `A | B ^ C D'` reads as `A | (B ^ (C & !D))`.
#[derive(Debug, Clone, PartialEq, Eq)]
pub enum Function {
    Constant(bool),
    Name(String),
    Not(Box<Function>),
    And(Box<Function>, Box<Function>),
    Xor(Box<Function>, Box<Function>),
    Or(Box<Function>, Box<Function>),
}

impl Function {
    /// Evaluates every operand, so a name the lookup does not know is always
    /// an error, even where the other operand alone would decide the result.
    pub fn eval(&self, values: &dyn Fn(&str) -> Option<bool>) -> Result<bool, String> {
        Ok(match self {
            Function::Constant(value) => *value,
            Function::Name(name) => values(name).ok_or_else(|| format!("unknown name {name}"))?,
            Function::Not(operand) => !operand.eval(values)?,
            Function::And(left, right) => {
                let (left, right) = (left.eval(values)?, right.eval(values)?);
                left && right
            }
            Function::Xor(left, right) => left.eval(values)? != right.eval(values)?,
            Function::Or(left, right) => {
                let (left, right) = (left.eval(values)?, right.eval(values)?);
                left || right
            }
        })
    }

    /// The names the function reads, each once, in order of first appearance.
    pub fn inputs(&self) -> Vec<String> {
        let mut names = Vec::new();
        self.collect(&mut names);
        names
    }

    fn collect(&self, names: &mut Vec<String>) {
        match self {
            Function::Constant(_) => {}
            Function::Name(name) => {
                if !names.contains(name) {
                    names.push(name.clone());
                }
            }
            Function::Not(operand) => operand.collect(names),
            Function::And(left, right) | Function::Xor(left, right) | Function::Or(left, right) => {
                left.collect(names);
                right.collect(names);
            }
        }
    }
}

/// Fully parenthesized, with `!`, `&`, `^` and `|`.
impl fmt::Display for Function {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Function::Constant(value) => write!(f, "{}", u8::from(*value)),
            Function::Name(name) => f.write_str(name),
            Function::Not(operand) => write!(f, "!{operand}"),
            Function::And(left, right) => write!(f, "({left} & {right})"),
            Function::Xor(left, right) => write!(f, "({left} ^ {right})"),
            Function::Or(left, right) => write!(f, "({left} | {right})"),
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
enum Symbol {
    Name(String),
    Constant(bool),
    Not,
    Prime,
    And,
    Xor,
    Or,
    Open,
    Close,
}

#[derive(Debug, Clone)]
struct Token {
    symbol: Symbol,
    text: String,
    column: usize,
}

impl Token {
    fn starts_operand(&self) -> bool {
        matches!(
            self.symbol,
            Symbol::Name(_) | Symbol::Constant(_) | Symbol::Not | Symbol::Open
        )
    }

    fn is_binary(&self) -> bool {
        matches!(self.symbol, Symbol::And | Symbol::Xor | Symbol::Or)
    }
}

fn is_name_char(c: char) -> bool {
    c.is_ascii_alphanumeric() || matches!(c, '_' | '[' | ']' | '.')
}

fn tokenize(text: &str, offset: usize) -> Result<Vec<Token>, String> {
    let chars: Vec<char> = text.chars().collect();
    let mut tokens = Vec::new();
    let mut at = 0;
    while at < chars.len() {
        let c = chars[at];
        let column = offset + at + 1;
        if c.is_whitespace() {
            at += 1;
            continue;
        }
        let symbol = match c {
            '!' => Symbol::Not,
            '\'' => Symbol::Prime,
            '&' | '*' => Symbol::And,
            '^' => Symbol::Xor,
            '|' | '+' => Symbol::Or,
            '(' => Symbol::Open,
            ')' => Symbol::Close,
            _ if is_name_char(c) => {
                let start = at;
                while at < chars.len() && is_name_char(chars[at]) {
                    at += 1;
                }
                let word: String = chars[start..at].iter().collect();
                let symbol = match word.as_str() {
                    "0" => Symbol::Constant(false),
                    "1" => Symbol::Constant(true),
                    _ if word.starts_with(|c: char| c.is_ascii_digit()) => {
                        return Err(format!(
                            "'{word}' at column {column} is neither a name nor the constant 0 or 1"
                        ));
                    }
                    _ => Symbol::Name(word.clone()),
                };
                tokens.push(Token {
                    symbol,
                    text: word,
                    column,
                });
                continue;
            }
            _ => return Err(format!("unexpected character '{c}' at column {column}")),
        };
        tokens.push(Token {
            symbol,
            text: c.to_string(),
            column,
        });
        at += 1;
    }
    Ok(tokens)
}

struct Parser {
    tokens: Vec<Token>,
    at: usize,
}

impl Parser {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.at)
    }

    fn or(&mut self) -> Result<Function, String> {
        let mut left = self.xor()?;
        while self.peek().is_some_and(|token| token.symbol == Symbol::Or) {
            self.at += 1;
            left = Function::Or(Box::new(left), Box::new(self.xor()?));
        }
        Ok(left)
    }

    fn xor(&mut self) -> Result<Function, String> {
        let mut left = self.and()?;
        while self.peek().is_some_and(|token| token.symbol == Symbol::Xor) {
            self.at += 1;
            left = Function::Xor(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Function, String> {
        let mut left = self.unary()?;
        loop {
            match self.peek() {
                Some(token) if token.symbol == Symbol::And => self.at += 1,

                // Two operands side by side are an AND
                Some(token) if token.starts_operand() => {}
                _ => return Ok(left),
            }
            left = Function::And(Box::new(left), Box::new(self.unary()?));
        }
    }

    fn unary(&mut self) -> Result<Function, String> {
        if self.peek().is_some_and(|token| token.symbol == Symbol::Not) {
            self.at += 1;
            return Ok(Function::Not(Box::new(self.unary()?)));
        }
        let mut operand = self.primary()?;
        while self
            .peek()
            .is_some_and(|token| token.symbol == Symbol::Prime)
        {
            self.at += 1;
            operand = Function::Not(Box::new(operand));
        }
        Ok(operand)
    }

    fn primary(&mut self) -> Result<Function, String> {
        let Some(token) = self.peek().cloned() else {
            return Err(self.missing_operand(None));
        };
        match token.symbol {
            Symbol::Name(name) => {
                self.at += 1;
                Ok(Function::Name(name))
            }
            Symbol::Constant(value) => {
                self.at += 1;
                Ok(Function::Constant(value))
            }
            Symbol::Open => {
                self.at += 1;
                let inner = self.or()?;
                match self.peek() {
                    Some(close) if close.symbol == Symbol::Close => {
                        self.at += 1;
                        Ok(inner)
                    }
                    _ => Err(format!("'(' at column {} is never closed", token.column)),
                }
            }
            _ => Err(self.missing_operand(Some(&token))),
        }
    }

    /// Explains why an operand was expected where `found` stands.
    fn missing_operand(&self, found: Option<&Token>) -> String {
        let previous = self.at.checked_sub(1).map(|at| &self.tokens[at]);
        match (previous, found) {
            (None, None) => "empty function".to_string(),
            (Some(op), _) if op.is_binary() => {
                format!("'{}' at column {} has no right operand", op.text, op.column)
            }
            (Some(not), _) if not.symbol == Symbol::Not => {
                format!("'!' at column {} has no operand", not.column)
            }
            (Some(open), _) if open.symbol == Symbol::Open => {
                format!("empty parentheses at column {}", open.column)
            }
            (_, Some(close)) if close.symbol == Symbol::Close => {
                format!("')' at column {} has no matching '('", close.column)
            }
            (_, Some(op)) if op.is_binary() => {
                format!("'{}' at column {} has no left operand", op.text, op.column)
            }
            (_, Some(prime)) if prime.symbol == Symbol::Prime => {
                format!("''' at column {} follows no operand", prime.column)
            }
            (_, found) => format!(
                "expected an operand, found {}",
                found.map_or("the end".to_string(), |token| format!(
                    "'{}' at column {}",
                    token.text, token.column
                ))
            ),
        }
    }
}

/// Parses a Liberty `function` or `three_state` value, with or without its
/// surrounding quotes.
pub fn parse_function(text: &str) -> Result<Function, String> {
    let fail = |message: String| format!("function \"{text}\": {message}");

    // Strip one pair of surrounding quotes and keep columns of the original
    let leading = text.len() - text.trim_start().len();
    let trimmed = text.trim();
    let (body, offset) = match (trimmed.strip_prefix('"'), trimmed.ends_with('"')) {
        (Some(rest), true) if !rest.is_empty() => {
            (&rest[..rest.len() - 1], text[..leading].chars().count() + 1)
        }
        (Some(_), _) | (None, true) => return Err(fail("unbalanced quote".to_string())),
        (None, false) => (text, 0),
    };

    let tokens = tokenize(body, offset).map_err(fail)?;
    let mut parser = Parser { tokens, at: 0 };
    let function = parser.or().map_err(fail)?;
    match parser.peek() {
        None => Ok(function),
        Some(token) if token.symbol == Symbol::Close => Err(fail(format!(
            "')' at column {} has no matching '('",
            token.column
        ))),
        Some(token) => Err(fail(format!(
            "unexpected '{}' at column {}",
            token.text, token.column
        ))),
    }
}

// Arcs

/// The timing arc that a testbench drives, with the side inputs held at the
/// values that make the output follow the input.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Arc {
    pub cell: String,
    pub input: String,
    pub output: String,
    /// Every other input pin in Liberty's pin order, with its held value.
    pub side: Vec<(String, bool)>,
    /// The output falls when the input rises.
    pub inverting: bool,
}

impl Arc {
    pub fn side_value(&self, pin: &str) -> Option<bool> {
        self.side
            .iter()
            .find(|(name, _)| name == pin)
            .map(|(_, value)| *value)
    }
}

impl fmt::Display for Arc {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}: {} -> {}", self.cell, self.input, self.output)?;
        if self.inverting {
            f.write_str(" inverting")?;
        }
        for (pin, value) in &self.side {
            write!(f, ", {pin}={}", u8::from(*value))?;
        }
        Ok(())
    }
}

/// The two Boolean attributes of an output pin.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Expression {
    Function,
    ThreeState,
}

impl Expression {
    pub fn attribute(self) -> &'static str {
        match self {
            Expression::Function => "function",
            Expression::ThreeState => "three_state",
        }
    }
}

#[derive(Debug)]
pub struct ArcError {
    pub path: PathBuf,
    pub line: Option<usize>,
    pub cell: String,
    pub kind: ArcErrorKind,
}

#[derive(Debug)]
pub enum ArcErrorKind {
    Liberty(Box<LibertyError>),
    NoDirection {
        pin: String,
    },
    BadDirection {
        pin: String,
        found: String,
    },
    NoOutput,
    SeveralOutputs {
        pins: Vec<String>,
    },
    NoFunction {
        pin: String,
    },
    Function {
        pin: String,
        attribute: Expression,
        message: String,
    },
    NotAnInput {
        pin: String,
        attribute: Expression,
        name: String,
    },
    NoTimedInput {
        output: String,
    },
    Insensitive {
        input: String,
        output: String,
    },
    Disabled {
        input: String,
        output: String,
    },
}

impl fmt::Display for ArcError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        let message = match &self.kind {
            ArcErrorKind::Liberty(error) => return write!(f, "{error}"),
            ArcErrorKind::NoDirection { pin } => format!("pin {pin} has no direction"),
            ArcErrorKind::BadDirection { pin, found } => format!(
                "pin {pin} has direction '{found}', expected input, output, inout or internal"
            ),
            ArcErrorKind::NoOutput => "no output pin, so there is no arc to drive".to_string(),
            ArcErrorKind::SeveralOutputs { pins } => format!(
                "{} output pins ({}), but an arc needs exactly one",
                pins.len(),
                pins.join(", ")
            ),
            ArcErrorKind::NoFunction { pin } => format!("output pin {pin} has no function"),
            ArcErrorKind::Function {
                pin,
                attribute,
                message,
            } => format!("{} of pin {pin}: {message}", attribute.attribute()),
            ArcErrorKind::NotAnInput {
                pin,
                attribute,
                name,
            } => format!(
                "{} of pin {pin} reads {name}, which is not an input pin of the cell",
                attribute.attribute()
            ),
            ArcErrorKind::NoTimedInput { output } => {
                format!("no input pin has a timing arc to {output}")
            }
            ArcErrorKind::Insensitive { input, output } => format!(
                "{output} does not depend on {input}, its first timed input, under any values of the other inputs"
            ),
            ArcErrorKind::Disabled { input, output } => format!(
                "{output} follows {input} only where its three_state attribute disables the output"
            ),
        };
        match self.line {
            Some(line) => write!(f, "{}:{line}: ", self.path.display())?,
            None => write!(f, "{}: ", self.path.display())?,
        }
        write!(f, "cell {}: {message}", self.cell)
    }
}

impl std::error::Error for ArcError {
    fn source(&self) -> Option<&(dyn std::error::Error + 'static)> {
        match &self.kind {
            ArcErrorKind::Liberty(error) => Some(error.as_ref()),
            _ => None,
        }
    }
}

/// One signal pin of a cell, with the group that declares it.
struct Signal<'a> {
    name: String,
    direction: String,
    group: &'a Group,
}

/// A parsed `function` or `three_state` of the output pin.
struct Parsed {
    function: Function,
    attribute: Expression,
    line: usize,
}

fn text_of(attribute: &Attribute) -> String {
    let texts: Vec<&str> = attribute
        .values
        .iter()
        .map(|value| value.text.as_str())
        .collect();
    texts.join(" ")
}

/// Finds the arc of a cell. The input is the first input pin, in the file's
/// pin order, that a `timing` group of the output names in its `related_pin`.
/// The side inputs are the other input pins. Their assignments are tried as a
/// binary count from all 0 upwards, with the first side pin as the most
/// significant bit, and the first one under which the output takes different
/// values for input 0 and input 1 is kept. For a three-state output the
/// `three_state` expression must also be false (output enabled) for both
/// input values. Only `pin` groups are read, so power pins (`pg_pin`) are
/// never inputs. A cell without exactly one output pin, or whose output never
/// follows the input while enabled, is refused.
pub fn arc(liberty: &Liberty, cell: &str) -> Result<Arc, ArcError> {
    let fail = |line: Option<usize>, kind: ArcErrorKind| ArcError {
        path: liberty.path.clone(),
        line,
        cell: cell.to_string(),
        kind,
    };
    let group = liberty
        .cell_group(cell)
        .map_err(|error| fail(None, ArcErrorKind::Liberty(Box::new(error))))?;

    // List signal pins in file order, one entry for each name of a group
    let mut signals = Vec::new();
    for pin in group.groups_of("pin") {
        let first = pin.name().unwrap_or_default().to_string();
        let direction = pin.attribute("direction").ok_or_else(|| {
            fail(
                Some(pin.line),
                ArcErrorKind::NoDirection { pin: first.clone() },
            )
        })?;
        let direction_text = text_of(direction);
        if !matches!(
            direction_text.as_str(),
            "input" | "output" | "inout" | "internal"
        ) {
            return Err(fail(
                Some(direction.line),
                ArcErrorKind::BadDirection {
                    pin: first,
                    found: direction_text,
                },
            ));
        }
        for name in &pin.args {
            signals.push(Signal {
                name: name.text.clone(),
                direction: direction_text.clone(),
                group: pin,
            });
        }
    }
    let inputs: Vec<&Signal> = signals
        .iter()
        .filter(|signal| signal.direction == "input")
        .collect();
    let outputs: Vec<&Signal> = signals
        .iter()
        .filter(|signal| signal.direction == "output")
        .collect();

    // Take the one output
    let output = match outputs.as_slice() {
        [] => return Err(fail(Some(group.line), ArcErrorKind::NoOutput)),
        [output] => *output,
        [_, second, ..] => {
            return Err(fail(
                Some(second.group.line),
                ArcErrorKind::SeveralOutputs {
                    pins: outputs.iter().map(|signal| signal.name.clone()).collect(),
                },
            ));
        }
    };

    // Parse the output's function and three_state
    let expression = |name: Expression| -> Result<Option<Parsed>, ArcError> {
        let Some(attribute) = output.group.attribute(name.attribute()) else {
            return Ok(None);
        };
        let function = parse_function(&text_of(attribute)).map_err(|message| {
            fail(
                Some(attribute.line),
                ArcErrorKind::Function {
                    pin: output.name.clone(),
                    attribute: name,
                    message,
                },
            )
        })?;
        if let Some(unknown) = function
            .inputs()
            .into_iter()
            .find(|used| !inputs.iter().any(|input| &input.name == used))
        {
            return Err(fail(
                Some(attribute.line),
                ArcErrorKind::NotAnInput {
                    pin: output.name.clone(),
                    attribute: name,
                    name: unknown,
                },
            ));
        }
        Ok(Some(Parsed {
            function,
            attribute: name,
            line: attribute.line,
        }))
    };
    let function = expression(Expression::Function)?.ok_or_else(|| {
        fail(
            Some(output.group.line),
            ArcErrorKind::NoFunction {
                pin: output.name.clone(),
            },
        )
    })?;
    let three_state = expression(Expression::ThreeState)?;

    // Pick the first input in pin order that a timing group names
    let related: Vec<String> = output
        .group
        .groups_of("timing")
        .filter_map(|timing| timing.attribute("related_pin"))
        .flat_map(|attribute| {
            attribute
                .values
                .iter()
                .flat_map(|value| value.text.split_whitespace().map(str::to_string))
                .collect::<Vec<_>>()
        })
        .collect();
    let input = inputs
        .iter()
        .find(|input| related.contains(&input.name))
        .ok_or_else(|| {
            fail(
                Some(output.group.line),
                ArcErrorKind::NoTimedInput {
                    output: output.name.clone(),
                },
            )
        })?;
    let side_pins: Vec<&str> = inputs
        .iter()
        .filter(|other| other.name != input.name)
        .map(|other| other.name.as_str())
        .collect();

    // Count through the side assignments, first side pin most significant
    let evaluate = |expression: &Parsed, values: &HashMap<&str, bool>| {
        expression
            .function
            .eval(&|name| values.get(name).copied())
            .map_err(|message| {
                fail(
                    Some(expression.line),
                    ArcErrorKind::Function {
                        pin: output.name.clone(),
                        attribute: expression.attribute,
                        message,
                    },
                )
            })
    };
    let mut assignment = vec![false; side_pins.len()];
    let mut disabled = false;
    loop {
        let mut values: HashMap<&str, bool> = side_pins
            .iter()
            .copied()
            .zip(assignment.iter().copied())
            .collect();
        let mut results = [false; 2];
        let mut enabled = true;
        for (slot, level) in [false, true].into_iter().enumerate() {
            values.insert(input.name.as_str(), level);
            results[slot] = evaluate(&function, &values)?;
            if let Some(three_state) = &three_state {
                enabled &= !evaluate(three_state, &values)?;
            }
        }
        if results[0] != results[1] {
            if enabled {
                return Ok(Arc {
                    cell: cell.to_string(),
                    input: input.name.clone(),
                    output: output.name.clone(),
                    side: side_pins
                        .iter()
                        .map(|pin| pin.to_string())
                        .zip(assignment)
                        .collect(),
                    inverting: !results[1],
                });
            }
            disabled = true;
        }

        // Add one, the last side pin being the least significant bit
        match assignment.iter().rposition(|bit| !bit) {
            Some(at) => {
                assignment[at] = true;
                assignment[at + 1..].fill(false);
            }
            None => break,
        }
    }

    let (input, output) = (input.name.clone(), output.name.clone());
    if disabled {
        let line = three_state.map(|expression| expression.line);
        Err(fail(line, ArcErrorKind::Disabled { input, output }))
    } else {
        Err(fail(
            Some(function.line),
            ArcErrorKind::Insensitive { input, output },
        ))
    }
}
