use std::collections::{BTreeMap, BTreeSet};

use thiserror::Error;

// 2^16 side states per input is already far beyond any standard cell
const MAX_INPUTS: usize = 16;

#[derive(Debug, Clone, PartialEq, Eq, Error)]
pub enum FunctionError {
    #[error("line {line}, column {column}: {message}")]
    Syntax {
        line: usize,
        column: usize,
        message: String,
    },
    #[error("variable `{name}` has no value")]
    UnknownVariable { name: String },
    #[error("no `assign {output} = ...;` found")]
    MissingAssign { output: String },
    #[error("line {line}: second assign to `{output}`")]
    DuplicateAssign { output: String, line: usize },
    #[error("line {line}: assign has no closing `;`")]
    UnterminatedAssign { line: usize },
    #[error("line {line}: unterminated comment")]
    UnterminatedComment { line: usize },
    #[error("variable `{name}` is not among the cell inputs")]
    UnlistedVariable { name: String },
    #[error("input `{name}` is listed twice")]
    DuplicateInput { name: String },
    #[error("{count} inputs is more than the {MAX_INPUTS} we can enumerate")]
    TooManyInputs { count: usize },
    #[error("input `{input}` never changes the output")]
    Unsensitised { input: String },
    #[error("input `{input}` is not unate")]
    NonUnate { input: String },
    #[error("a `when` condition needs at least one state")]
    NoStates,
    #[error("state variable `{name}` is missing from the order")]
    UnorderedVariable { name: String },
}

type Result<T> = std::result::Result<T, FunctionError>;

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum Expr {
    Const(bool),
    Var(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

impl Expr {
    /// Liberty `function` syntax: `!` and postfix `'`, `&` or `*`, `^`, `|` or `+`.
    pub fn parse_liberty(text: &str) -> Result<Expr> {
        parse(text, Dialect::Liberty, (1, 1))
    }

    /// Verilog expression syntax: `~` or `!`, `&`, `^`, `|`, and `1'b0`/`1'b1`.
    pub fn parse_verilog(text: &str) -> Result<Expr> {
        parse(text, Dialect::Verilog, (1, 1))
    }

    pub fn eval(&self, values: &BTreeMap<String, bool>) -> Result<bool> {
        Ok(match self {
            Expr::Const(value) => *value,
            Expr::Var(name) => *values
                .get(name)
                .ok_or_else(|| FunctionError::UnknownVariable { name: name.clone() })?,
            Expr::Not(operand) => !operand.eval(values)?,
            Expr::And(left, right) => left.eval(values)? & right.eval(values)?,
            Expr::Or(left, right) => left.eval(values)? | right.eval(values)?,
            Expr::Xor(left, right) => left.eval(values)? ^ right.eval(values)?,
        })
    }

    pub fn vars(&self) -> BTreeSet<String> {
        let mut names = BTreeSet::new();
        self.collect_vars(&mut names);
        names
    }

    fn collect_vars(&self, names: &mut BTreeSet<String>) {
        match self {
            Expr::Const(_) => {}
            Expr::Var(name) => {
                names.insert(name.clone());
            }
            Expr::Not(operand) => operand.collect_vars(names),
            Expr::And(left, right) | Expr::Or(left, right) | Expr::Xor(left, right) => {
                left.collect_vars(names);
                right.collect_vars(names);
            }
        }
    }

    /// Liberty text with only the parentheses the precedence needs, e.g. `!(A1&A2|B)`.
    pub fn to_liberty(&self) -> String {
        let mut text = String::new();
        self.write_liberty(&mut text);
        text
    }

    fn precedence(&self) -> u8 {
        match self {
            Expr::Or(..) => 1,
            Expr::Xor(..) => 2,
            Expr::And(..) => 3,
            Expr::Not(_) => 4,
            Expr::Const(_) | Expr::Var(_) => 5,
        }
    }

    fn write_liberty(&self, text: &mut String) {
        match self {
            Expr::Const(value) => text.push(if *value { '1' } else { '0' }),
            Expr::Var(name) => text.push_str(name),
            Expr::Not(operand) => {
                text.push('!');
                operand.write_operand(4, text);
            }
            Expr::And(left, right) => {
                left.write_operand(3, text);
                text.push('&');
                right.write_operand(3, text);
            }
            Expr::Xor(left, right) => {
                left.write_operand(2, text);
                text.push('^');
                right.write_operand(2, text);
            }
            Expr::Or(left, right) => {
                left.write_operand(1, text);
                text.push('|');
                right.write_operand(1, text);
            }
        }
    }

    fn write_operand(&self, minimum: u8, text: &mut String) {
        if self.precedence() < minimum {
            text.push('(');
            self.write_liberty(text);
            text.push(')');
        } else {
            self.write_liberty(text);
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Dialect {
    Liberty,
    Verilog,
}

#[derive(Debug, Clone, PartialEq, Eq)]
enum Symbol {
    Name(String),
    Constant(bool),
    Not,
    Invert,
    And,
    Or,
    Xor,
    Xnor,
    LogicalAnd,
    LogicalOr,
    Open,
    Close,
    End,
}

impl Symbol {
    fn describe(&self) -> String {
        let text = match self {
            Symbol::Name(name) => name.as_str(),
            Symbol::Constant(true) => "1",
            Symbol::Constant(false) => "0",
            Symbol::Not => "!",
            Symbol::Invert => "'",
            Symbol::And => "&",
            Symbol::Or => "|",
            Symbol::Xor => "^",
            Symbol::Xnor => "~^",
            Symbol::LogicalAnd => "&&",
            Symbol::LogicalOr => "||",
            Symbol::Open => "(",
            Symbol::Close => ")",
            Symbol::End => return "end of expression".to_string(),
        };
        format!("`{text}`")
    }

    // Verilog precedence, of which Liberty uses the bitwise part
    fn binding(&self) -> Option<u8> {
        match self {
            Symbol::LogicalOr => Some(1),
            Symbol::LogicalAnd => Some(2),
            Symbol::Or => Some(3),
            Symbol::Xor | Symbol::Xnor => Some(4),
            Symbol::And => Some(5),
            _ => None,
        }
    }
}

#[derive(Debug, Clone)]
struct Token {
    symbol: Symbol,
    line: usize,
    column: usize,
}

fn syntax(line: usize, column: usize, message: String) -> FunctionError {
    FunctionError::Syntax {
        line,
        column,
        message,
    }
}

fn is_name_start(c: char) -> bool {
    c.is_ascii_alphabetic() || c == '_'
}

fn is_name_char(c: char, dialect: Dialect) -> bool {
    c.is_ascii_alphanumeric() || c == '_' || (dialect == Dialect::Verilog && c == '$')
}

fn tokenise(text: &str, dialect: Dialect, start: (usize, usize)) -> Result<Vec<Token>> {
    let chars: Vec<char> = text.chars().collect();
    let (mut line, mut column) = start;
    let mut tokens = Vec::new();
    let mut index = 0;

    while index < chars.len() {
        let c = chars[index];
        let next = chars.get(index + 1).copied();
        let verilog = dialect == Dialect::Verilog;

        if c == '\n' {
            line += 1;
            column = 1;
            index += 1;
            continue;
        }
        if c.is_whitespace() {
            column += 1;
            index += 1;
            continue;
        }

        let (symbol, length) = match c {
            '(' => (Symbol::Open, 1),
            ')' => (Symbol::Close, 1),
            '!' => (Symbol::Not, 1),
            '~' if verilog && next == Some('^') => (Symbol::Xnor, 2),
            '~' if verilog => (Symbol::Not, 1),
            '^' if verilog && next == Some('~') => (Symbol::Xnor, 2),
            '^' => (Symbol::Xor, 1),
            '&' if verilog && next == Some('&') => (Symbol::LogicalAnd, 2),
            '&' => (Symbol::And, 1),
            '*' if !verilog => (Symbol::And, 1),
            '|' if verilog && next == Some('|') => (Symbol::LogicalOr, 2),
            '|' => (Symbol::Or, 1),
            '+' if !verilog => (Symbol::Or, 1),
            '\'' if !verilog => (Symbol::Invert, 1),
            '0'..='9' => {
                let length = constant_length(&chars[index..], dialect);
                let literal: String = chars[index..index + length].iter().collect();
                let value = match literal.to_ascii_lowercase().as_str() {
                    "0" => false,
                    "1" => true,
                    "1'b0" if verilog => false,
                    "1'b1" if verilog => true,
                    _ => {
                        return Err(syntax(
                            line,
                            column,
                            format!("`{literal}` is not a constant 0 or 1"),
                        ))
                    }
                };
                (Symbol::Constant(value), length)
            }
            c if is_name_start(c) => {
                let length = chars[index..]
                    .iter()
                    .take_while(|&&c| is_name_char(c, dialect))
                    .count();
                let name = chars[index..index + length].iter().collect();
                (Symbol::Name(name), length)
            }
            other => {
                return Err(syntax(
                    line,
                    column,
                    format!("unexpected character `{other}`"),
                ))
            }
        };

        tokens.push(Token {
            symbol,
            line,
            column,
        });
        index += length;
        column += length;
    }

    tokens.push(Token {
        symbol: Symbol::End,
        line,
        column,
    });
    Ok(tokens)
}

// Digits, plus a Verilog base and value such as 1'b0
fn constant_length(chars: &[char], dialect: Dialect) -> usize {
    let digits = chars.iter().take_while(|c| c.is_ascii_digit()).count();
    if dialect == Dialect::Liberty || chars.get(digits) != Some(&'\'') {
        return digits;
    }
    let rest = chars[digits + 1..]
        .iter()
        .take_while(|&&c| c.is_ascii_alphanumeric() || c == '_')
        .count();
    digits + 1 + rest
}

struct Parser {
    tokens: Vec<Token>,
    position: usize,
}

impl Parser {
    fn peek(&self) -> &Token {
        &self.tokens[self.position.min(self.tokens.len() - 1)]
    }

    fn advance(&mut self) -> Token {
        let token = self.peek().clone();
        if self.position < self.tokens.len() - 1 {
            self.position += 1;
        }
        token
    }

    fn error(&self, expected: &str) -> FunctionError {
        let token = self.peek();
        syntax(
            token.line,
            token.column,
            format!("expected {expected}, found {}", token.symbol.describe()),
        )
    }

    fn expression(&mut self, minimum: u8) -> Result<Expr> {
        let mut left = self.unary()?;
        while let Some(power) = self.peek().symbol.binding() {
            if power < minimum {
                break;
            }
            let operator = self.advance().symbol;
            let right = Box::new(self.expression(power + 1)?);
            let left_box = Box::new(left);
            left = match operator {
                Symbol::And | Symbol::LogicalAnd => Expr::And(left_box, right),
                Symbol::Or | Symbol::LogicalOr => Expr::Or(left_box, right),
                Symbol::Xor => Expr::Xor(left_box, right),
                _ => Expr::Not(Box::new(Expr::Xor(left_box, right))),
            };
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expr> {
        if self.peek().symbol == Symbol::Not {
            self.advance();
            return Ok(Expr::Not(Box::new(self.unary()?)));
        }
        let mut operand = self.primary()?;
        while self.peek().symbol == Symbol::Invert {
            self.advance();
            operand = Expr::Not(Box::new(operand));
        }
        Ok(operand)
    }

    fn primary(&mut self) -> Result<Expr> {
        match self.peek().symbol.clone() {
            Symbol::Name(name) => {
                self.advance();
                Ok(Expr::Var(name))
            }
            Symbol::Constant(value) => {
                self.advance();
                Ok(Expr::Const(value))
            }
            Symbol::Open => {
                self.advance();
                let inner = self.expression(0)?;
                if self.peek().symbol != Symbol::Close {
                    return Err(self.error("`)`"));
                }
                self.advance();
                Ok(inner)
            }
            _ => Err(self.error("a variable, constant or `(`")),
        }
    }
}

fn parse(text: &str, dialect: Dialect, start: (usize, usize)) -> Result<Expr> {
    let tokens = tokenise(text, dialect, start)?;
    let mut parser = Parser {
        tokens,
        position: 0,
    };
    let expr = parser.expression(0)?;
    if parser.peek().symbol != Symbol::End {
        return Err(parser.error("an operator or end of expression"));
    }
    Ok(expr)
}

/// Finds `assign OUTPUT = EXPR;` in a Verilog module and parses EXPR.
pub fn verilog_assign(source: &str, output: &str) -> Result<Expr> {
    let code = strip_comments(source)?;
    let mut found: Option<(usize, usize)> = None;
    let mut index = 0;

    while let Some(keyword) = find_keyword(&code, "assign", index) {
        let body_start = keyword + "assign".len();
        let end = code[body_start..]
            .iter()
            .position(|&c| c == ';')
            .map(|offset| body_start + offset)
            .ok_or(FunctionError::UnterminatedAssign {
                line: position(&code, keyword).0,
            })?;

        for (start, stop) in split_assignments(&code, body_start, end) {
            let Some(equals) = (start..stop).find(|&i| code[i] == '=') else {
                continue;
            };
            let target: String = code[start..equals].iter().collect();
            if target.trim() != output {
                continue;
            }
            if found.is_some() {
                return Err(FunctionError::DuplicateAssign {
                    output: output.to_string(),
                    line: position(&code, keyword).0,
                });
            }
            found = Some((equals + 1, stop));
        }
        index = end + 1;
    }

    let (start, stop) = found.ok_or_else(|| FunctionError::MissingAssign {
        output: output.to_string(),
    })?;
    let text: String = code[start..stop].iter().collect();
    parse(&text, Dialect::Verilog, position(&code, start))
}

// Comments and string contents become blanks, so offsets still match the source
fn strip_comments(source: &str) -> Result<Vec<char>> {
    let chars: Vec<char> = source.chars().collect();
    let blank = |c: char| if c == '\n' { '\n' } else { ' ' };
    let mut code = Vec::with_capacity(chars.len());
    let mut index = 0;

    while index < chars.len() {
        let c = chars[index];
        let next = chars.get(index + 1).copied();

        if c == '/' && next == Some('/') {
            while index < chars.len() && chars[index] != '\n' {
                code.push(' ');
                index += 1;
            }
        } else if c == '/' && next == Some('*') {
            let start = index;
            code.extend([' ', ' ']);
            index += 2;
            loop {
                if index >= chars.len() {
                    return Err(FunctionError::UnterminatedComment {
                        line: position(&chars, start).0,
                    });
                }
                if chars[index] == '*' && chars.get(index + 1) == Some(&'/') {
                    code.extend([' ', ' ']);
                    index += 2;
                    break;
                }
                code.push(blank(chars[index]));
                index += 1;
            }
        } else if c == '"' {
            code.push('"');
            index += 1;
            while index < chars.len() && chars[index] != '"' {
                if chars[index] == '\\' && index + 1 < chars.len() {
                    code.push(' ');
                    index += 1;
                }
                code.push(blank(chars[index]));
                index += 1;
            }
            if index < chars.len() {
                code.push('"');
                index += 1;
            }
        } else {
            code.push(c);
            index += 1;
        }
    }
    Ok(code)
}

fn find_keyword(code: &[char], keyword: &str, from: usize) -> Option<usize> {
    let word: Vec<char> = keyword.chars().collect();
    let is_word = |c: &char| is_name_char(*c, Dialect::Verilog);
    (from..code.len()).find(|&start| {
        code[start..].starts_with(&word)
            && (start == 0 || !is_word(&code[start - 1]))
            && code.get(start + word.len()).is_none_or(|c| !is_word(c))
    })
}

// `assign a = x, b = y;` holds several assignments
fn split_assignments(code: &[char], start: usize, end: usize) -> Vec<(usize, usize)> {
    let mut pieces = Vec::new();
    let mut depth = 0i32;
    let mut piece_start = start;
    for (index, &c) in code.iter().enumerate().take(end).skip(start) {
        match c {
            '(' | '{' | '[' => depth += 1,
            ')' | '}' | ']' => depth -= 1,
            ',' if depth == 0 => {
                pieces.push((piece_start, index));
                piece_start = index + 1;
            }
            _ => {}
        }
    }
    pieces.push((piece_start, end));
    pieces
}

fn position(chars: &[char], offset: usize) -> (usize, usize) {
    let before = &chars[..offset.min(chars.len())];
    let line = 1 + before.iter().filter(|&&c| c == '\n').count();
    let column = 1 + before.iter().rev().take_while(|&&c| c != '\n').count();
    (line, column)
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Arc {
    pub input: String,
    pub output: String,
    pub positive: bool,
    pub states: Vec<BTreeMap<String, bool>>,
}

/// One arc per input, with every side state in which that input toggles the output.
/// States count in binary over the other inputs, the first listed being the most significant.
pub fn arcs(expr: &Expr, inputs: &[String], output: &str) -> Result<Vec<Arc>> {
    let mut listed = BTreeSet::new();
    for input in inputs {
        if !listed.insert(input.as_str()) {
            return Err(FunctionError::DuplicateInput {
                name: input.clone(),
            });
        }
    }
    if let Some(name) = expr
        .vars()
        .into_iter()
        .find(|name| !listed.contains(name.as_str()))
    {
        return Err(FunctionError::UnlistedVariable { name });
    }
    if inputs.len() > MAX_INPUTS {
        return Err(FunctionError::TooManyInputs {
            count: inputs.len(),
        });
    }

    inputs
        .iter()
        .map(|input| {
            let others: Vec<&String> = inputs.iter().filter(|other| *other != input).collect();
            let mut states = Vec::new();
            let mut rising = false;
            let mut falling = false;

            for count in 0..1u32 << others.len() {
                let state: BTreeMap<String, bool> = others
                    .iter()
                    .enumerate()
                    .map(|(index, other)| {
                        let bit = others.len() - 1 - index;
                        ((*other).clone(), count >> bit & 1 == 1)
                    })
                    .collect();

                let mut values = state.clone();
                values.insert(input.clone(), false);
                let low = expr.eval(&values)?;
                values.insert(input.clone(), true);
                let high = expr.eval(&values)?;

                if low != high {
                    rising |= high;
                    falling |= low;
                    states.push(state);
                }
            }

            match (rising, falling) {
                (true, true) => Err(FunctionError::NonUnate {
                    input: input.clone(),
                }),
                (false, false) => Err(FunctionError::Unsensitised {
                    input: input.clone(),
                }),
                _ => Ok(Arc {
                    input: input.clone(),
                    output: output.to_string(),
                    positive: rising,
                    states,
                }),
            }
        })
        .collect()
}

/// Liberty `when` condition covering the given side states, e.g. `!A1&!A2 | A1&!A2`.
/// Literals follow `order`, and a state with no variables gives `1`.
pub fn when(states: &[BTreeMap<String, bool>], order: &[String]) -> Result<String> {
    if states.is_empty() {
        return Err(FunctionError::NoStates);
    }

    let terms = states
        .iter()
        .map(|state| {
            if let Some(name) = state.keys().find(|name| !order.contains(name)) {
                return Err(FunctionError::UnorderedVariable { name: name.clone() });
            }
            let literals: Vec<String> = order
                .iter()
                .filter_map(|name| {
                    state.get(name).map(|&value| {
                        if value {
                            name.clone()
                        } else {
                            format!("!{name}")
                        }
                    })
                })
                .collect();
            Ok(if literals.is_empty() {
                "1".to_string()
            } else {
                literals.join("&")
            })
        })
        .collect::<Result<Vec<_>>>()?;

    Ok(terms.join(" | "))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    fn state(pairs: &[(&str, bool)]) -> BTreeMap<String, bool> {
        pairs
            .iter()
            .map(|&(name, value)| (name.to_string(), value))
            .collect()
    }

    fn truth_table(expr: &Expr, inputs: &[String]) -> Vec<bool> {
        (0..1u32 << inputs.len())
            .map(|count| {
                let values = inputs
                    .iter()
                    .enumerate()
                    .map(|(index, name)| (name.clone(), count >> index & 1 == 1))
                    .collect();
                expr.eval(&values).expect("every input has a value")
            })
            .collect()
    }

    // Every spelling must agree, and so must the Liberty text we write back
    fn check_round_trip(spellings: &[Expr], inputs: &[String], expected: &[bool]) {
        for expr in spellings {
            assert_eq!(truth_table(expr, inputs), expected, "{expr:?}");
            let written = expr.to_liberty();
            let reread = Expr::parse_liberty(&written).expect("written text parses");
            assert_eq!(truth_table(&reread, inputs), expected, "{written}");
        }
    }

    #[test]
    fn inverter_round_trip() {
        let inputs = names(&["A"]);
        let spellings = [
            Expr::parse_liberty("!A").unwrap(),
            Expr::parse_liberty("A'").unwrap(),
            Expr::parse_verilog("~A").unwrap(),
        ];
        check_round_trip(&spellings, &inputs, &[true, false]);
        assert_eq!(spellings[2].to_liberty(), "!A");
        assert_eq!(spellings[0].vars(), BTreeSet::from(["A".to_string()]));
    }

    #[test]
    fn aoi21_round_trip() {
        let inputs = names(&["A1", "A2", "B"]);
        let spellings = [
            Expr::parse_verilog("~((A1 & A2) | B)").unwrap(),
            Expr::parse_liberty("!((A1&A2)|B)").unwrap(),
            Expr::parse_liberty("(A1*A2+B)'").unwrap(),
        ];
        let expected: Vec<bool> = (0..8)
            .map(|count| count & 3 != 3 && count & 4 == 0)
            .collect();
        check_round_trip(&spellings, &inputs, &expected);
        assert_eq!(spellings[0].to_liberty(), "!(A1&A2|B)");
    }

    #[test]
    fn xor_round_trip() {
        let inputs = names(&["A", "B"]);
        let spellings = [
            Expr::parse_verilog("A ^ B").unwrap(),
            Expr::parse_verilog("~(A ~^ B) & 1'b1").unwrap(),
            Expr::parse_liberty("A&!B | !A&B").unwrap(),
        ];
        check_round_trip(&spellings, &inputs, &[false, true, true, false]);
        assert_eq!(spellings[0].to_liberty(), "A^B");
    }

    #[test]
    fn aoi21_arcs_and_when() {
        let inputs = names(&["A1", "A2", "B"]);
        let expr = Expr::parse_verilog("~((A1 & A2) | B)").unwrap();
        let found = arcs(&expr, &inputs, "Y").unwrap();

        assert_eq!(found.len(), 3);
        assert!(found.iter().all(|arc| !arc.positive && arc.output == "Y"));
        assert_eq!(found[0].input, "A1");
        assert_eq!(found[0].states, [state(&[("A2", true), ("B", false)])]);
        assert_eq!(found[1].states, [state(&[("A1", true), ("B", false)])]);
        assert_eq!(
            found[2].states,
            [
                state(&[("A1", false), ("A2", false)]),
                state(&[("A1", false), ("A2", true)]),
                state(&[("A1", true), ("A2", false)]),
            ]
        );

        let conditions: Vec<String> = found
            .iter()
            .map(|arc| when(&arc.states, &inputs).unwrap())
            .collect();
        assert_eq!(conditions, ["A2&!B", "A1&!B", "!A1&!A2 | !A1&A2 | A1&!A2"]);
    }

    #[test]
    fn xor_is_not_unate() {
        let expr = Expr::parse_liberty("A^B").unwrap();
        let error = arcs(&expr, &names(&["A", "B"]), "Y").unwrap_err();
        assert_eq!(error, FunctionError::NonUnate { input: "A".into() });
    }

    #[test]
    fn unknown_variable_is_named() {
        let expr = Expr::parse_liberty("A&C").unwrap();
        let error = expr.eval(&state(&[("A", true)])).unwrap_err();
        assert_eq!(error, FunctionError::UnknownVariable { name: "C".into() });
        assert!(error.to_string().contains("`C`"));

        let error = arcs(&expr, &names(&["A", "B"]), "Y").unwrap_err();
        assert_eq!(error, FunctionError::UnlistedVariable { name: "C".into() });
    }

    #[test]
    fn garbled_expression_fails() {
        let error = Expr::parse_liberty("A & & B").unwrap_err();
        assert_eq!(
            error.to_string(),
            "line 1, column 5: expected a variable, constant or `(`, found `&`"
        );
        assert!(Expr::parse_verilog("(A | B").is_err());
        assert!(Expr::parse_verilog("A 2'b01").is_err());
        assert!(Expr::parse_liberty("A B").is_err());
        assert!(when(&[], &names(&["A"])).is_err());
    }

    fn var(name: &str) -> Box<Expr> {
        Box::new(Expr::Var(name.to_string()))
    }

    fn syntax_at(error: FunctionError) -> (usize, usize) {
        match error {
            FunctionError::Syntax { line, column, .. } => (line, column),
            other => panic!("not a syntax error: {other}"),
        }
    }

    #[test]
    fn constant_ahead_of_other_terms() {
        assert_eq!(
            Expr::parse_verilog("1'b0 | A").unwrap(),
            Expr::Or(Box::new(Expr::Const(false)), var("A"))
        );
        assert_eq!(
            Expr::parse_verilog("A | 1'b1 & B").unwrap(),
            Expr::Or(
                var("A"),
                Box::new(Expr::And(Box::new(Expr::Const(true)), var("B")))
            )
        );
    }

    #[test]
    fn xnor_without_spaces() {
        let xnor = Expr::Not(Box::new(Expr::Xor(var("A"), var("B"))));
        assert_eq!(Expr::parse_verilog("A^~B").unwrap(), xnor);
        assert_eq!(Expr::parse_verilog("A~^B").unwrap(), xnor);
    }

    #[test]
    fn first_character_is_read() {
        assert_eq!(Expr::parse_verilog("A").unwrap(), Expr::Var("A".into()));
        assert_eq!(Expr::parse_liberty("!A").unwrap(), Expr::Not(var("A")));
        assert_eq!(
            verilog_assign("assign Y = !A;\n", "Y").unwrap(),
            Expr::Not(var("A"))
        );
    }

    #[test]
    fn syntax_errors_point_at_the_symbol() {
        let at = |text: &str| syntax_at(Expr::parse_verilog(text).unwrap_err());
        assert_eq!(at("A # B"), (1, 3));
        assert_eq!(at("A | 2'b01"), (1, 5));
        assert_eq!(at("(A | B"), (1, 7));
        assert_eq!(at("A &\n  | B"), (2, 3));
    }

    #[test]
    fn syntax_error_in_module_points_at_the_source() {
        // `)` comes after "  assign Y = A & ", which is 17 characters
        let source = "module m (input A, B, output Y);\n  assign Y = A & );\nendmodule\n";
        assert_eq!(syntax_at(verilog_assign(source, "Y").unwrap_err()), (2, 18));

        // The expression ends at the `;`, after 14 blanks and `B`, with its `(` still open
        let source = "module m (input A, B, output Y);\n  /* Y */\n  assign Y = (A &\n              B;\nendmodule\n";
        assert_eq!(syntax_at(verilog_assign(source, "Y").unwrap_err()), (4, 16));
    }

    #[test]
    fn assign_in_module_source() {
        let source = "module lr_sc__aoi21_1 (input A1, A2, B, output Y);\n\
                      // assign Y = A1;\n\
                      /* assign Y = B; */\n\
                      assign Y = ~((A1 & A2)\n\
                                 | B);\n\
                      endmodule\n";
        let expr = verilog_assign(source, "Y").unwrap();
        assert_eq!(expr, Expr::parse_liberty("!(A1&A2|B)").unwrap());

        let doubled = format!("{source}assign Y = A1;\n");
        assert_eq!(
            verilog_assign(&doubled, "Y").unwrap_err(),
            FunctionError::DuplicateAssign {
                output: "Y".into(),
                line: 7
            }
        );
        assert!(matches!(
            verilog_assign(source, "Z"),
            Err(FunctionError::MissingAssign { .. })
        ));

        let garbled = "module m;\nassign Y =\n  A & ;\nendmodule\n";
        assert!(matches!(
            verilog_assign(garbled, "Y"),
            Err(FunctionError::Syntax { line: 3, .. })
        ));
    }
}
