//! Simulates a gate-level netlist over cells that have functional models.
//! Each instance takes its function from the `assign` of its cell's model MODELS/CELL/CELL.v.
//! We put the instances in order from the inputs once, and each vector is then one pass over them.
//! Every check runs before the first vector, which means a netlist either simulates whole or fails with its cause.

use std::collections::{BTreeMap, BTreeSet};
use std::fmt;
use std::fs;
use std::path::Path;

use thiserror::Error;

use crate::function::{verilog_assign, Expr, FunctionError};

/// 2^16 vectors, far beyond the blocks we enumerate
pub const MAX_INPUTS: usize = 16;

/// Where a netlist or model went wrong, and what.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct NetlistError {
    pub file: String,
    pub line: Option<usize>,
    pub problem: Problem,
}

impl fmt::Display for NetlistError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self.line {
            Some(line) => write!(f, "{}, line {line}: {}", self.file, self.problem),
            None => write!(f, "{}: {}", self.file, self.problem),
        }
    }
}

impl std::error::Error for NetlistError {}

#[derive(Debug, Clone, PartialEq, Eq, Error)]
pub enum Problem {
    #[error("cannot be read: {0}")]
    Unreadable(String),
    #[error("{0}")]
    Unparsed(String),
    #[error("no module `{0}`")]
    NoModule(String),
    #[error("instance `{instance}` of `{cell}` has no model {model}")]
    NoModel {
        cell: String,
        instance: String,
        model: String,
    },
    #[error("model of `{cell}`: {error}")]
    Function { cell: String, error: FunctionError },
    #[error("`{pin}` is not a pin of `{cell}` (instance `{instance}`)")]
    UnknownPin {
        pin: String,
        cell: String,
        instance: String,
    },
    #[error("input `{pin}` of instance `{instance}` (`{cell}`) is not connected")]
    UnconnectedInput {
        pin: String,
        cell: String,
        instance: String,
    },
    #[error("the model of `{cell}` has no assign, but instance `{instance}` connects `{pin}`")]
    NoFunction {
        cell: String,
        instance: String,
        pin: String,
    },
    #[error("net `{net}` is read by {reader} but never driven")]
    Undriven { net: String, reader: String },
    #[error("net `{net}` is driven by {second} and already by {first}")]
    DrivenTwice {
        net: String,
        first: String,
        second: String,
    },
    #[error("combinational loop through {0}")]
    Loop(String),
    #[error("{0} input bits are more than the {MAX_INPUTS} that we enumerate")]
    TooManyInputs(usize),
}

type Result<T> = std::result::Result<T, NetlistError>;

/// A flat netlist in evaluation order, with its input and output port bits (buses MSB first, as `A[2]`).
#[derive(Debug, Clone)]
pub struct Netlist {
    pub file: String,
    pub module: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    /// Instances of cells without a function (taps, fill), which connect nothing but supplies
    pub skipped: Vec<String>,
    nets: usize,
    input_nets: Vec<usize>,
    output_nets: Vec<usize>,
    steps: Vec<Step>,
}

/// One input vector, the first input bit most significant, and the outputs it gives.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Vector {
    pub inputs: Vec<bool>,
    pub outputs: Vec<bool>,
}

impl Netlist {
    pub fn read(path: &Path, top: &str, models: &Path) -> Result<Netlist> {
        let file = path.display().to_string();
        let text = fs::read_to_string(path).map_err(|error| NetlistError {
            file: file.clone(),
            line: None,
            problem: Problem::Unreadable(error.to_string()),
        })?;
        Netlist::parse(&text, &file, top, models)
    }

    /// Reads module `top` of `text`, which error messages call `file`.
    pub fn parse(text: &str, file: &str, top: &str, models: &Path) -> Result<Netlist> {
        let modules = parse_modules(text, file)?;
        let module = modules
            .iter()
            .find(|module| module.name == top)
            .ok_or_else(|| NetlistError {
                file: file.to_string(),
                line: None,
                problem: Problem::NoModule(top.to_string()),
            })?;
        let local: BTreeSet<&str> = modules.iter().map(|module| module.name.as_str()).collect();
        Builder::new(file, module, models).build(&local)
    }

    /// Outputs for every input vector, in counting order.
    pub fn simulate(&self) -> Result<Vec<Vector>> {
        if self.inputs.len() > MAX_INPUTS {
            return Err(NetlistError {
                file: self.file.clone(),
                line: None,
                problem: Problem::TooManyInputs(self.inputs.len()),
            });
        }

        let width = self.inputs.len();
        let mut values = vec![false; self.nets];
        let mut vectors = Vec::with_capacity(1 << width);
        for count in 0..1usize << width {
            let inputs: Vec<bool> = (0..width)
                .map(|bit| count >> (width - 1 - bit) & 1 == 1)
                .collect();
            for (&net, &value) in self.input_nets.iter().zip(&inputs) {
                values[net] = value;
            }
            for step in &self.steps {
                step.evaluate(&mut values).map_err(|error| NetlistError {
                    file: self.file.clone(),
                    line: Some(step.line),
                    problem: Problem::Function {
                        cell: step.cell.clone(),
                        error,
                    },
                })?;
            }
            let outputs = self.output_nets.iter().map(|&net| values[net]).collect();
            vectors.push(Vector { inputs, outputs });
        }
        Ok(vectors)
    }

    pub fn instances(&self) -> usize {
        self.steps
            .iter()
            .filter(|step| step.instance.is_some())
            .count()
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Source {
    Net(usize),
    Constant(bool),
}

/// An instance, an alias or a supply: input pins and the output nets it drives, with their functions.
#[derive(Debug, Clone)]
struct Step {
    instance: Option<String>,
    cell: String,
    line: usize,
    inputs: Vec<(String, Source)>,
    outputs: Vec<(usize, Expr)>,
}

impl Step {
    fn evaluate(&self, values: &mut [bool]) -> std::result::Result<(), FunctionError> {
        let pins: BTreeMap<String, bool> = self
            .inputs
            .iter()
            .map(|(pin, source)| {
                let value = match *source {
                    Source::Net(net) => values[net],
                    Source::Constant(value) => value,
                };
                (pin.clone(), value)
            })
            .collect();
        for (net, function) in &self.outputs {
            values[*net] = function.eval(&pins)?;
        }
        Ok(())
    }
}

// Parsed text

#[derive(Debug, Clone, PartialEq, Eq)]
enum Word {
    Name(String),
    Number(String),
    Mark(char),
}

#[derive(Debug, Clone)]
struct Token {
    word: Word,
    line: usize,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Kind {
    Input,
    Output,
    Inout,
    Wire,
    Supply(bool),
}

#[derive(Debug, Clone)]
struct Declaration {
    kind: Kind,
    range: Option<(i64, i64)>,
    line: usize,
}

#[derive(Debug, Clone)]
enum Reference {
    Name(String),
    Bit(String, i64),
    Slice(String, i64, i64),
    Constant(Vec<bool>),
    Concatenation(Vec<Reference>),
}

#[derive(Debug, Clone)]
struct Assign {
    line: usize,
    /// None when the right side is an expression rather than a net or constant
    pairs: Option<Vec<(Reference, Reference)>>,
}

#[derive(Debug, Clone)]
struct Instance {
    cell: String,
    name: String,
    line: usize,
    pins: Vec<(String, Option<Reference>, usize)>,
}

#[derive(Debug, Clone)]
struct Module {
    name: String,
    line: usize,
    ports: Vec<String>,
    declarations: BTreeMap<String, Declaration>,
    assigns: Vec<Assign>,
    instances: Vec<Instance>,
}

// Lexer

const DIRECTIVES: [&str; 6] = [
    "timescale",
    "default_nettype",
    "celldefine",
    "endcelldefine",
    "resetall",
    "nounconnected_drive",
];

fn lex(text: &str, file: &str) -> Result<Vec<Token>> {
    let chars: Vec<char> = text.chars().collect();
    let mut tokens = Vec::new();
    let mut line = 1;
    let mut index = 0;
    let unparsed = |line: usize, message: String| NetlistError {
        file: file.to_string(),
        line: Some(line),
        problem: Problem::Unparsed(message),
    };

    while index < chars.len() {
        let c = chars[index];
        let next = chars.get(index + 1).copied();

        // Blanks and comments
        if c == '\n' {
            line += 1;
            index += 1;
            continue;
        }
        if c.is_whitespace() {
            index += 1;
            continue;
        }
        if c == '/' && next == Some('/') {
            while index < chars.len() && chars[index] != '\n' {
                index += 1;
            }
            continue;
        }
        if (c == '/' || c == '(') && next == Some('*') {
            // Attributes (* ... *) carry nothing that the logic needs, so they go like comments.
            let start = line;
            let close = if c == '/' { '/' } else { ')' };
            index += 2;
            loop {
                if index + 1 >= chars.len() {
                    return Err(unparsed(start, "unterminated comment or attribute".into()));
                }
                if chars[index] == '*' && chars[index + 1] == close {
                    index += 2;
                    break;
                }
                if chars[index] == '\n' {
                    line += 1;
                }
                index += 1;
            }
            continue;
        }

        // Compiler directives
        if c == '`' {
            let start = index + 1;
            let mut end = start;
            while end < chars.len() && (chars[end].is_ascii_alphanumeric() || chars[end] == '_') {
                end += 1;
            }
            let name: String = chars[start..end].iter().collect();
            if !DIRECTIVES.contains(&name.as_str()) {
                return Err(unparsed(
                    line,
                    format!("compiler directive `{name} is not read"),
                ));
            }
            while index < chars.len() && chars[index] != '\n' {
                index += 1;
            }
            continue;
        }

        // Names, escaped names and numbers
        let start = index;
        let word = if c == '\\' {
            index += 1;
            while index < chars.len() && !chars[index].is_whitespace() {
                index += 1;
            }
            if index == start + 1 {
                return Err(unparsed(line, "empty escaped name".into()));
            }
            Word::Name(chars[start + 1..index].iter().collect())
        } else if c.is_ascii_alphabetic() || c == '_' {
            while index < chars.len()
                && (chars[index].is_ascii_alphanumeric()
                    || chars[index] == '_'
                    || chars[index] == '$')
            {
                index += 1;
            }
            Word::Name(chars[start..index].iter().collect())
        } else if c.is_ascii_digit() || c == '\'' {
            while index < chars.len() && (chars[index].is_ascii_digit() || chars[index] == '_') {
                index += 1;
            }
            if chars.get(index) == Some(&'\'') {
                index += 1;
                if matches!(chars.get(index), Some('s' | 'S')) {
                    index += 1;
                }
                while index < chars.len()
                    && (chars[index].is_ascii_alphanumeric()
                        || chars[index] == '_'
                        || chars[index] == '?')
                {
                    index += 1;
                }
            }
            Word::Number(chars[start..index].iter().collect())
        } else {
            index += 1;
            Word::Mark(c)
        };
        tokens.push(Token { word, line });
    }
    Ok(tokens)
}

// Parser

const UNSUPPORTED: [&str; 14] = [
    "reg",
    "always",
    "initial",
    "specify",
    "parameter",
    "localparam",
    "defparam",
    "function",
    "task",
    "generate",
    "integer",
    "primitive",
    "tri0",
    "tri1",
];

struct Parser<'a> {
    tokens: &'a [Token],
    index: usize,
    file: &'a str,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Word> {
        self.tokens.get(self.index).map(|token| &token.word)
    }

    fn line(&self) -> usize {
        self.tokens
            .get(self.index)
            .or(self.tokens.last())
            .map_or(1, |token| token.line)
    }

    fn error(&self, message: String) -> NetlistError {
        NetlistError {
            file: self.file.to_string(),
            line: Some(self.line()),
            problem: Problem::Unparsed(message),
        }
    }

    fn found(&self) -> String {
        match self.peek() {
            Some(Word::Name(name)) => format!("`{name}`"),
            Some(Word::Number(number)) => format!("`{number}`"),
            Some(Word::Mark(mark)) => format!("`{mark}`"),
            None => "end of file".to_string(),
        }
    }

    fn is_mark(&self, mark: char) -> bool {
        self.peek() == Some(&Word::Mark(mark))
    }

    fn is_name(&self, name: &str) -> bool {
        matches!(self.peek(), Some(Word::Name(found)) if found == name)
    }

    fn mark(&mut self, mark: char) -> Result<()> {
        if !self.is_mark(mark) {
            return Err(self.error(format!("expected `{mark}`, found {}", self.found())));
        }
        self.index += 1;
        Ok(())
    }

    fn name(&mut self, what: &str) -> Result<String> {
        match self.peek() {
            Some(Word::Name(name)) => {
                let name = name.clone();
                self.index += 1;
                Ok(name)
            }
            _ => Err(self.error(format!("expected {what}, found {}", self.found()))),
        }
    }

    fn integer(&mut self) -> Result<i64> {
        match self.peek() {
            Some(Word::Number(text)) if text.chars().all(|c| c.is_ascii_digit()) => {
                let value = text
                    .parse()
                    .map_err(|_| self.error(format!("index `{text}` is out of range")))?;
                self.index += 1;
                Ok(value)
            }
            _ => Err(self.error(format!("expected an index, found {}", self.found()))),
        }
    }

    fn range(&mut self) -> Result<Option<(i64, i64)>> {
        if !self.is_mark('[') {
            return Ok(None);
        }
        self.index += 1;
        let msb = self.integer()?;
        self.mark(':')?;
        let lsb = self.integer()?;
        self.mark(']')?;
        Ok(Some((msb, lsb)))
    }

    fn module(&mut self) -> Result<Module> {
        let line = self.line();
        self.index += 1;
        let name = self.name("a module name")?;
        if self.is_mark('#') {
            return Err(self.error("module parameters are not read".into()));
        }
        let mut module = Module {
            name,
            line,
            ports: Vec::new(),
            declarations: BTreeMap::new(),
            assigns: Vec::new(),
            instances: Vec::new(),
        };

        // Header, either a list of names or ANSI declarations
        if self.is_mark('(') {
            self.index += 1;
            let mut kind = None;
            let mut range = None;
            while !self.is_mark(')') {
                if let Some(direction) = self.direction() {
                    self.index += 1;
                    if self.is_name("wire") {
                        self.index += 1;
                    }
                    kind = Some(direction);
                    range = self.range()?;
                }
                let line = self.line();
                let port = self.name("a port name")?;
                if let Some(kind) = kind {
                    self.declare(&mut module, &port, Declaration { kind, range, line })?;
                }
                if module.ports.contains(&port) {
                    return Err(self.error(format!("port `{port}` is listed twice")));
                }
                module.ports.push(port);
                if !self.is_mark(')') {
                    self.mark(',')?;
                }
            }
            self.index += 1;
        }
        self.mark(';')?;

        // Items
        loop {
            let Some(word) = self.peek().cloned() else {
                return Err(self.error(format!("module `{}` has no endmodule", module.name)));
            };
            let Word::Name(keyword) = word else {
                return Err(self.error(format!(
                    "expected a declaration, assign or instance, found {}",
                    self.found()
                )));
            };
            if keyword == "endmodule" {
                self.index += 1;
                return Ok(module);
            }
            if keyword == "module" {
                return Err(self.error(format!("module `{}` has no endmodule", module.name)));
            }
            if UNSUPPORTED.contains(&keyword.as_str()) {
                return Err(self.error(format!("`{keyword}` is not read in a structural netlist")));
            }
            let line = self.line();
            let kind = match keyword.as_str() {
                "wire" | "tri" => Some(Kind::Wire),
                "supply0" => Some(Kind::Supply(false)),
                "supply1" => Some(Kind::Supply(true)),
                _ => self.direction(),
            };
            if let Some(kind) = kind {
                self.index += 1;
                if matches!(kind, Kind::Input | Kind::Output | Kind::Inout) && self.is_name("wire")
                {
                    self.index += 1;
                }
                let range = self.range()?;
                loop {
                    let line = self.line();
                    let name = self.name("a net name")?;
                    self.declare(&mut module, &name, Declaration { kind, range, line })?;
                    if !self.is_mark(',') {
                        break;
                    }
                    self.index += 1;
                }
                self.mark(';')?;
            } else if keyword == "assign" {
                self.index += 1;
                let pairs = self.aliases();
                module.assigns.push(Assign { line, pairs });
            } else {
                self.instances(&mut module)?;
            }
        }
    }

    fn direction(&self) -> Option<Kind> {
        match self.peek() {
            Some(Word::Name(name)) => match name.as_str() {
                "input" => Some(Kind::Input),
                "output" => Some(Kind::Output),
                "inout" => Some(Kind::Inout),
                _ => None,
            },
            _ => None,
        }
    }

    // A port may be declared once by direction and once as a wire, as `output Y; wire Y;`.
    fn declare(&self, module: &mut Module, name: &str, declaration: Declaration) -> Result<()> {
        let port = |kind: Kind| matches!(kind, Kind::Input | Kind::Output | Kind::Inout);
        match module.declarations.get(name) {
            None => {
                module.declarations.insert(name.to_string(), declaration);
            }
            Some(first)
                if first.range == declaration.range
                    && (port(first.kind) && declaration.kind == Kind::Wire
                        || first.kind == Kind::Wire && port(declaration.kind)) =>
            {
                if port(declaration.kind) {
                    module.declarations.insert(name.to_string(), declaration);
                }
            }
            Some(first) => {
                return Err(self.error(format!(
                    "`{name}` is declared again (first at line {})",
                    first.line
                )));
            }
        }
        Ok(())
    }

    // `assign a = b, c = 1'b0;`, or None, past the `;`, for an expression
    fn aliases(&mut self) -> Option<Vec<(Reference, Reference)>> {
        let start = self.index;
        let mut pairs = Vec::new();
        let parsed = loop {
            let Ok(target) = self.reference() else {
                break false;
            };
            if self.mark('=').is_err() {
                break false;
            }
            let Ok(source) = self.reference() else {
                break false;
            };
            pairs.push((target, source));
            if self.is_mark(';') {
                self.index += 1;
                break true;
            }
            if self.mark(',').is_err() {
                break false;
            }
        };
        if parsed {
            return Some(pairs);
        }
        self.index = start;
        while self.peek().is_some() && !self.is_mark(';') {
            self.index += 1;
        }
        self.index += 1;
        None
    }

    fn reference(&mut self) -> Result<Reference> {
        match self.peek().cloned() {
            Some(Word::Mark('{')) => {
                self.index += 1;
                let mut parts = Vec::new();
                loop {
                    parts.push(self.reference()?);
                    if self.is_mark('}') {
                        self.index += 1;
                        return Ok(Reference::Concatenation(parts));
                    }
                    self.mark(',')?;
                }
            }
            Some(Word::Number(text)) => {
                let bits = constant(&text).map_err(|message| self.error(message))?;
                self.index += 1;
                Ok(Reference::Constant(bits))
            }
            Some(Word::Name(name)) => {
                self.index += 1;
                if !self.is_mark('[') {
                    return Ok(Reference::Name(name));
                }
                self.index += 1;
                let first = self.integer()?;
                if self.is_mark(':') {
                    self.index += 1;
                    let second = self.integer()?;
                    self.mark(']')?;
                    return Ok(Reference::Slice(name, first, second));
                }
                self.mark(']')?;
                Ok(Reference::Bit(name, first))
            }
            _ => Err(self.error(format!(
                "expected a net or constant, found {}",
                self.found()
            ))),
        }
    }

    fn instances(&mut self, module: &mut Module) -> Result<()> {
        let cell = self.name("a cell name")?;
        if self.is_mark('#') {
            return Err(self.error(format!("parameters of `{cell}` instances are not read")));
        }
        loop {
            let line = self.line();
            let name = self.name("an instance name")?;
            if self.is_mark('[') {
                return Err(self.error(format!("instance array `{name}` is not read")));
            }
            self.mark('(')?;
            let mut pins = Vec::new();
            while !self.is_mark(')') {
                if !self.is_mark('.') {
                    return Err(self.error(format!(
                        "instance `{name}`: expected a named connection `.PIN(net)`, found {}",
                        self.found()
                    )));
                }
                self.index += 1;
                let pin_line = self.line();
                let pin = self.name("a pin name")?;
                self.mark('(')?;
                let net = if self.is_mark(')') {
                    None
                } else {
                    Some(self.reference()?)
                };
                self.mark(')')?;
                pins.push((pin, net, pin_line));
                if !self.is_mark(')') {
                    self.mark(',')?;
                }
            }
            self.index += 1;
            module.instances.push(Instance {
                cell: cell.clone(),
                name,
                line,
                pins,
            });
            if !self.is_mark(',') {
                return self.mark(';');
            }
            self.index += 1;
        }
    }
}

/// Bits of a sized constant such as 1'b0 or 4'h9, MSB first.
fn constant(text: &str) -> std::result::Result<Vec<bool>, String> {
    let Some((width, rest)) = text.split_once('\'') else {
        return Err(format!(
            "unsized constant `{text}`; write it as 1'b0 or 1'b1"
        ));
    };
    let width: usize = width
        .replace('_', "")
        .parse()
        .map_err(|_| format!("constant `{text}` has no width"))?;
    let rest = rest.trim_start_matches(['s', 'S']);
    let mut letters = rest.chars();
    let radix = match letters.next().map(|c| c.to_ascii_lowercase()) {
        Some('b') => 2,
        Some('o') => 8,
        Some('d') => 10,
        Some('h') => 16,
        _ => return Err(format!("constant `{text}` has no base")),
    };
    let digits: String = letters.filter(|&c| c != '_').collect();
    if width == 0 || width > 64 || digits.is_empty() {
        return Err(format!("constant `{text}` is not read"));
    }
    let value = u64::from_str_radix(&digits, radix)
        .map_err(|_| format!("constant `{text}` is not a plain number (x and z are not read)"))?;
    if width < 64 && value >> width != 0 {
        return Err(format!("constant `{text}` does not fit in {width} bits"));
    }
    Ok((0..width).rev().map(|bit| value >> bit & 1 == 1).collect())
}

fn parse_modules(text: &str, file: &str) -> Result<Vec<Module>> {
    let tokens = lex(text, file)?;
    let mut parser = Parser {
        tokens: &tokens,
        index: 0,
        file,
    };
    let mut modules: Vec<Module> = Vec::new();
    while parser.peek().is_some() {
        if !parser.is_name("module") {
            return Err(parser.error(format!("expected `module`, found {}", parser.found())));
        }
        let module = parser.module()?;
        if let Some(first) = modules.iter().find(|other| other.name == module.name) {
            return Err(NetlistError {
                file: file.to_string(),
                line: Some(module.line),
                problem: Problem::Unparsed(format!(
                    "module `{}` is defined again (first at line {})",
                    module.name, first.line
                )),
            });
        }
        modules.push(module);
    }
    Ok(modules)
}

// Models

/// Pin directions of a cell and its functions; `functions` is None for a model without an assign.
#[derive(Debug, Clone)]
struct Model {
    inputs: BTreeSet<String>,
    outputs: Vec<String>,
    supplies: BTreeSet<String>,
    functions: Option<Vec<Expr>>,
}

fn load_model(folder: &Path, cell: &str, instance: &Instance, netlist: &str) -> Result<Model> {
    let path = folder.join(cell).join(format!("{cell}.v"));
    let file = path.display().to_string();
    let at = |problem: Problem| NetlistError {
        file: file.clone(),
        line: None,
        problem,
    };
    if !path.is_file() {
        return Err(NetlistError {
            file: netlist.to_string(),
            line: Some(instance.line),
            problem: Problem::NoModel {
                cell: cell.to_string(),
                instance: instance.name.clone(),
                model: file.clone(),
            },
        });
    }
    let text =
        fs::read_to_string(&path).map_err(|error| at(Problem::Unreadable(error.to_string())))?;
    let modules = parse_modules(&text, &file)?;
    let module = modules
        .iter()
        .find(|module| module.name == cell)
        .ok_or_else(|| at(Problem::NoModule(cell.to_string())))?;
    if let Some(inner) = module.instances.first() {
        return Err(NetlistError {
            file: file.clone(),
            line: Some(inner.line),
            problem: Problem::Unparsed(format!(
                "instance `{}` in a model; only assign models are read",
                inner.name
            )),
        });
    }

    let mut model = Model {
        inputs: BTreeSet::new(),
        outputs: Vec::new(),
        supplies: BTreeSet::new(),
        functions: None,
    };
    for port in &module.ports {
        let Some(declaration) = module.declarations.get(port) else {
            return Err(NetlistError {
                file: file.clone(),
                line: Some(module.line),
                problem: Problem::Unparsed(format!("port `{port}` has no direction")),
            });
        };
        if declaration.range.is_some() {
            return Err(NetlistError {
                file: file.clone(),
                line: Some(declaration.line),
                problem: Problem::Unparsed(format!("bus pin `{port}` is not read")),
            });
        }
        match declaration.kind {
            Kind::Input => model.inputs.insert(port.clone()),
            Kind::Inout => model.supplies.insert(port.clone()),
            Kind::Output => {
                model.outputs.push(port.clone());
                true
            }
            Kind::Wire | Kind::Supply(_) => {
                return Err(NetlistError {
                    file: file.clone(),
                    line: Some(declaration.line),
                    problem: Problem::Unparsed(format!("port `{port}` has no direction")),
                })
            }
        };
    }

    // Functions, all or none
    let mut functions = Vec::new();
    let mut missing = None;
    for output in &model.outputs {
        match verilog_assign(&text, output) {
            Ok(function) => functions.push(function),
            Err(error @ FunctionError::MissingAssign { .. }) => missing = Some(error),
            Err(error) => {
                return Err(at(Problem::Function {
                    cell: cell.to_string(),
                    error,
                }))
            }
        }
    }
    match missing {
        Some(error) if !functions.is_empty() => {
            return Err(at(Problem::Function {
                cell: cell.to_string(),
                error,
            }))
        }
        Some(_) => {}
        None if model.outputs.is_empty() => {}
        None => {
            for function in &functions {
                if let Some(name) = function
                    .vars()
                    .into_iter()
                    .find(|name| !model.inputs.contains(name))
                {
                    return Err(at(Problem::Function {
                        cell: cell.to_string(),
                        error: FunctionError::UnlistedVariable { name },
                    }));
                }
            }
            model.functions = Some(functions);
        }
    }
    Ok(model)
}

// Flattening to bits

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Bit {
    Net(usize),
    Constant(bool),
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Driver {
    Port,
    Step(usize),
}

struct Builder<'a> {
    file: &'a str,
    module: &'a Module,
    models: &'a Path,
    nets: Vec<String>,
    index: BTreeMap<String, usize>,
    drivers: Vec<Option<(Driver, String)>>,
    // net, reader, line
    reads: Vec<(usize, String, usize)>,
    steps: Vec<Step>,
}

impl<'a> Builder<'a> {
    fn new(file: &'a str, module: &'a Module, models: &'a Path) -> Self {
        Builder {
            file,
            module,
            models,
            nets: Vec::new(),
            index: BTreeMap::new(),
            drivers: Vec::new(),
            reads: Vec::new(),
            steps: Vec::new(),
        }
    }

    fn error(&self, line: usize, problem: Problem) -> NetlistError {
        NetlistError {
            file: self.file.to_string(),
            line: Some(line),
            problem,
        }
    }

    fn unparsed(&self, line: usize, message: String) -> NetlistError {
        self.error(line, Problem::Unparsed(message))
    }

    fn net(&mut self, name: String) -> usize {
        if let Some(&index) = self.index.get(&name) {
            return index;
        }
        let index = self.nets.len();
        self.index.insert(name.clone(), index);
        self.nets.push(name);
        self.drivers.push(None);
        index
    }

    fn bits_of(&mut self, name: &str) -> Option<Vec<Bit>> {
        let declaration = self.module.declarations.get(name)?;
        Some(match declaration.range {
            None => vec![Bit::Net(self.net(name.to_string()))],
            Some((msb, lsb)) => span(msb, lsb)
                .map(|index| Bit::Net(self.net(format!("{name}[{index}]"))))
                .collect(),
        })
    }

    fn resolve(&mut self, reference: &Reference, line: usize) -> Result<Vec<Bit>> {
        let bus = |builder: &Self, name: &str| -> Result<(i64, i64)> {
            match builder.module.declarations.get(name) {
                Some(Declaration {
                    range: Some(range), ..
                }) => Ok(*range),
                Some(_) => Err(builder.unparsed(line, format!("`{name}` is not a bus"))),
                None => Err(builder.unparsed(line, format!("`{name}` is not declared"))),
            }
        };
        match reference {
            Reference::Constant(bits) => {
                Ok(bits.iter().map(|&value| Bit::Constant(value)).collect())
            }
            Reference::Concatenation(parts) => {
                let mut bits = Vec::new();
                for part in parts {
                    bits.extend(self.resolve(part, line)?);
                }
                Ok(bits)
            }
            Reference::Name(name) => {
                if let Some(bits) = self.bits_of(name) {
                    return Ok(bits);
                }
                // An escaped name such as \p_lo[0] is taken as bit 0 of bus p_lo, as OpenSTA reads it.
                if let Some((base, index)) = split_bit(name) {
                    if let Ok(range) = bus(self, base) {
                        if within(range, index) {
                            return Ok(vec![Bit::Net(self.net(format!("{base}[{index}]")))]);
                        }
                    }
                }
                Err(self.unparsed(line, format!("`{name}` is not declared")))
            }
            Reference::Bit(name, index) => {
                let range = bus(self, name)?;
                if !within(range, *index) {
                    return Err(self.unparsed(
                        line,
                        format!(
                            "`{name}[{index}]` is outside `{name}[{}:{}]`",
                            range.0, range.1
                        ),
                    ));
                }
                Ok(vec![Bit::Net(self.net(format!("{name}[{index}]")))])
            }
            Reference::Slice(name, first, second) => {
                let range = bus(self, name)?;
                if !within(range, *first) || !within(range, *second) {
                    return Err(self.unparsed(
                        line,
                        format!(
                            "`{name}[{first}:{second}]` is outside `{name}[{}:{}]`",
                            range.0, range.1
                        ),
                    ));
                }
                Ok(span(*first, *second)
                    .map(|index| Bit::Net(self.net(format!("{name}[{index}]"))))
                    .collect())
            }
        }
    }

    fn drive(&mut self, net: usize, driver: Driver, label: String, line: usize) -> Result<()> {
        if let Some((_, first)) = &self.drivers[net] {
            return Err(self.error(
                line,
                Problem::DrivenTwice {
                    net: self.nets[net].clone(),
                    first: first.clone(),
                    second: label,
                },
            ));
        }
        self.drivers[net] = Some((driver, label));
        Ok(())
    }

    fn source(&mut self, bit: Bit, reader: String, line: usize) -> Source {
        match bit {
            Bit::Net(net) => {
                self.reads.push((net, reader, line));
                Source::Net(net)
            }
            Bit::Constant(value) => Source::Constant(value),
        }
    }

    fn build(mut self, local: &BTreeSet<&str>) -> Result<Netlist> {
        let module = self.module;

        // Ports
        let mut inputs = Vec::new();
        let mut outputs = Vec::new();
        for port in &module.ports {
            let Some(declaration) = module.declarations.get(port) else {
                return Err(self.unparsed(module.line, format!("port `{port}` has no direction")));
            };
            let line = declaration.line;
            let bits = self.bits_of(port).unwrap_or_default();
            match declaration.kind {
                Kind::Input => {
                    for bit in bits {
                        let Bit::Net(net) = bit else { continue };
                        self.drive(net, Driver::Port, format!("input port `{port}`"), line)?;
                        inputs.push(net);
                    }
                }
                Kind::Output => {
                    for bit in bits {
                        let Bit::Net(net) = bit else { continue };
                        self.reads
                            .push((net, format!("output port `{port}`"), line));
                        outputs.push(net);
                    }
                }
                Kind::Inout => {}
                Kind::Wire | Kind::Supply(_) => {
                    return Err(
                        self.unparsed(module.line, format!("port `{port}` has no direction"))
                    );
                }
            }
        }
        for (name, declaration) in &module.declarations {
            let line = declaration.line;
            match declaration.kind {
                Kind::Input | Kind::Output | Kind::Inout if !module.ports.contains(name) => {
                    return Err(self.unparsed(
                        line,
                        format!("`{name}` is declared as a port but is not in the module header"),
                    ));
                }
                Kind::Supply(value) => {
                    for bit in self.bits_of(name).unwrap_or_default() {
                        let Bit::Net(net) = bit else { continue };
                        let step = self.steps.len();
                        self.drive(net, Driver::Step(step), format!("supply `{name}`"), line)?;
                        self.steps.push(Step {
                            instance: None,
                            cell: "supply".into(),
                            line,
                            inputs: Vec::new(),
                            outputs: vec![(net, Expr::Const(value))],
                        });
                    }
                }
                _ => {}
            }
        }

        // Aliases
        for assign in &module.assigns {
            let line = assign.line;
            let Some(pairs) = &assign.pairs else {
                return Err(self.unparsed(
                    line,
                    "only `assign net = net;` and `assign net = constant;` are read in a netlist"
                        .into(),
                ));
            };
            for (target, source) in pairs {
                let targets = self.resolve(target, line)?;
                let sources = self.resolve(source, line)?;
                if targets.len() != sources.len() {
                    return Err(self.unparsed(
                        line,
                        format!(
                            "assign of {} bits from {} bits",
                            targets.len(),
                            sources.len()
                        ),
                    ));
                }
                for (target, source) in targets.into_iter().zip(sources) {
                    let Bit::Net(net) = target else {
                        return Err(self.unparsed(line, "assign to a constant".into()));
                    };
                    let label = format!("the assign at line {line}");
                    let step = self.steps.len();
                    self.drive(net, Driver::Step(step), label.clone(), line)?;
                    let input = self.source(source, label, line);
                    self.steps.push(Step {
                        instance: None,
                        cell: "assign".into(),
                        line,
                        inputs: vec![("A".into(), input)],
                        outputs: vec![(net, Expr::Var("A".into()))],
                    });
                }
            }
        }

        // Instances
        let mut models: BTreeMap<String, Model> = BTreeMap::new();
        let mut names: BTreeMap<&str, usize> = BTreeMap::new();
        let mut skipped = Vec::new();
        for instance in &module.instances {
            let line = instance.line;
            if let Some(first) = names.insert(instance.name.as_str(), line) {
                return Err(self.unparsed(
                    line,
                    format!(
                        "instance `{}` is defined again (first at line {first})",
                        instance.name
                    ),
                ));
            }
            if local.contains(instance.cell.as_str()) {
                return Err(self.unparsed(
                    line,
                    format!(
                        "instance `{}` of module `{}` in the same file; the netlist must be flat",
                        instance.name, instance.cell
                    ),
                ));
            }
            if !models.contains_key(&instance.cell) {
                let model = load_model(self.models, &instance.cell, instance, self.file)?;
                models.insert(instance.cell.clone(), model);
            }
            let model = &models[&instance.cell];
            if let Some(step) = self.instance(instance, model)? {
                self.steps.push(step);
            } else {
                skipped.push(instance.name.clone());
            }
        }

        // Every read net has a driver
        if let Some((net, reader, line)) = self
            .reads
            .iter()
            .find(|(net, ..)| self.drivers[*net].is_none())
        {
            return Err(self.error(
                *line,
                Problem::Undriven {
                    net: self.nets[*net].clone(),
                    reader: reader.clone(),
                },
            ));
        }

        let steps = self.order()?;
        Ok(Netlist {
            file: self.file.to_string(),
            module: module.name.clone(),
            inputs: inputs.iter().map(|&net| self.nets[net].clone()).collect(),
            outputs: outputs.iter().map(|&net| self.nets[net].clone()).collect(),
            skipped,
            nets: self.nets.len(),
            input_nets: inputs,
            output_nets: outputs,
            steps,
        })
    }

    /// The step of one instance, or None for a cell without function that connects only supplies.
    fn instance(&mut self, instance: &Instance, model: &Model) -> Result<Option<Step>> {
        let line = instance.line;
        let cell = &instance.cell;
        let name = &instance.name;
        let mut connected: BTreeMap<&str, Vec<Bit>> = BTreeMap::new();
        for (pin, reference, pin_line) in &instance.pins {
            let known = model.inputs.contains(pin)
                || model.outputs.contains(pin)
                || model.supplies.contains(pin);
            if !known {
                return Err(self.error(
                    *pin_line,
                    Problem::UnknownPin {
                        pin: pin.clone(),
                        cell: cell.clone(),
                        instance: name.clone(),
                    },
                ));
            }
            if connected.contains_key(pin.as_str()) {
                return Err(self.unparsed(
                    *pin_line,
                    format!("pin `{pin}` of instance `{name}` is connected twice"),
                ));
            }
            let bits = match reference {
                Some(reference) => self.resolve(reference, *pin_line)?,
                None => Vec::new(),
            };
            if bits.len() > 1 {
                return Err(self.unparsed(
                    *pin_line,
                    format!(
                        "pin `{pin}` of instance `{name}` is connected to {} bits",
                        bits.len()
                    ),
                ));
            }
            connected.insert(pin.as_str(), bits);
        }

        // Cells without function
        let Some(functions) = &model.functions else {
            let logic = connected
                .iter()
                .find(|(pin, bits)| !bits.is_empty() && !model.supplies.contains(**pin));
            return match logic {
                Some((pin, _)) => Err(self.error(
                    line,
                    Problem::NoFunction {
                        cell: cell.clone(),
                        instance: name.clone(),
                        pin: pin.to_string(),
                    },
                )),
                None => Ok(None),
            };
        };

        let step = self.steps.len();
        let mut inputs = Vec::new();
        for pin in &model.inputs {
            let Some(&bit) = connected.get(pin.as_str()).and_then(|bits| bits.first()) else {
                return Err(self.error(
                    line,
                    Problem::UnconnectedInput {
                        pin: pin.clone(),
                        cell: cell.clone(),
                        instance: name.clone(),
                    },
                ));
            };
            let source = self.source(bit, format!("instance `{name}` (pin {pin})"), line);
            inputs.push((pin.clone(), source));
        }
        let mut outputs = Vec::new();
        for (pin, function) in model.outputs.iter().zip(functions) {
            match connected.get(pin.as_str()).and_then(|bits| bits.first()) {
                None => {}
                Some(Bit::Constant(_)) => {
                    return Err(self.unparsed(
                        line,
                        format!("output `{pin}` of instance `{name}` is tied to a constant"),
                    ));
                }
                Some(&Bit::Net(net)) => {
                    self.drive(
                        net,
                        Driver::Step(step),
                        format!("instance `{name}` (pin {pin})"),
                        line,
                    )?;
                    outputs.push((net, function.clone()));
                }
            }
        }
        Ok(Some(Step {
            instance: Some(name.clone()),
            cell: cell.clone(),
            line,
            inputs,
            outputs,
        }))
    }

    /// Steps sorted so that each comes after the drivers of its inputs.
    fn order(&self) -> Result<Vec<Step>> {
        let predecessors: Vec<Vec<usize>> = self
            .steps
            .iter()
            .map(|step| {
                step.inputs
                    .iter()
                    .filter_map(|(_, source)| match source {
                        Source::Net(net) => match self.drivers[*net] {
                            Some((Driver::Step(driver), _)) => Some(driver),
                            _ => None,
                        },
                        Source::Constant(_) => None,
                    })
                    .collect()
            })
            .collect();
        let mut successors = vec![Vec::new(); self.steps.len()];
        let mut waiting: Vec<usize> = predecessors.iter().map(Vec::len).collect();
        for (step, before) in predecessors.iter().enumerate() {
            for &driver in before {
                successors[driver].push(step);
            }
        }

        let mut ready: Vec<usize> = (0..self.steps.len())
            .filter(|&step| waiting[step] == 0)
            .collect();
        let mut order = Vec::with_capacity(self.steps.len());
        while let Some(step) = ready.pop() {
            order.push(step);
            for &next in &successors[step] {
                waiting[next] -= 1;
                if waiting[next] == 0 {
                    ready.push(next);
                }
            }
        }
        if order.len() == self.steps.len() {
            return Ok(order
                .into_iter()
                .map(|step| self.steps[step].clone())
                .collect());
        }

        // Walk back through unplaced drivers until a step repeats
        let placed: BTreeSet<usize> = order.into_iter().collect();
        let mut step = (0..self.steps.len())
            .find(|step| !placed.contains(step))
            .unwrap_or(0);
        let mut path: Vec<usize> = Vec::new();
        while !path.contains(&step) {
            path.push(step);
            match predecessors[step]
                .iter()
                .find(|driver| !placed.contains(driver))
            {
                Some(&driver) => step = driver,
                None => break,
            }
        }
        let start = path
            .iter()
            .position(|&visited| visited == step)
            .unwrap_or(0);
        let mut cycle: Vec<usize> = path[start..].iter().rev().copied().collect();
        cycle.push(cycle[0]);
        let line = self.steps[cycle[0]].line;
        let cycle: Vec<String> = cycle.iter().map(|&step| self.label(step)).collect();
        Err(self.error(line, Problem::Loop(cycle.join(" -> "))))
    }

    fn label(&self, step: usize) -> String {
        let step = &self.steps[step];
        match &step.instance {
            Some(name) => format!("`{name}`"),
            None => format!("the {} at line {}", step.cell, step.line),
        }
    }
}

fn span(first: i64, second: i64) -> Box<dyn Iterator<Item = i64>> {
    if first >= second {
        Box::new((second..=first).rev())
    } else {
        Box::new(first..=second)
    }
}

fn within((msb, lsb): (i64, i64), index: i64) -> bool {
    msb.min(lsb) <= index && index <= msb.max(lsb)
}

fn split_bit(name: &str) -> Option<(&str, i64)> {
    let (base, rest) = name.split_once('[')?;
    let index = rest.strip_suffix(']')?.parse().ok()?;
    Some((base, index))
}

#[cfg(test)]
mod tests {
    use super::*;

    const MODELS: [(&str, &str); 4] = [
        (
            "inv",
            "`timescale 1ns / 1ps\nmodule inv (output wire Y, input wire A, inout wire VPWR, inout wire VGND);\n  assign Y = ~A;\nendmodule\n",
        ),
        (
            "nand2",
            "module nand2 (Y, A, B, VPWR, VGND);\n  output Y;\n  input A, B;\n  inout VPWR, VGND;\n  assign Y = ~(A & B);\nendmodule\n",
        ),
        ("tap", "module tap (inout wire VPWR, inout wire VGND);\nendmodule\n"),
        ("blank", "module blank (output wire Y, inout wire VPWR);\nendmodule\n"),
    ];

    fn build(text: &str) -> Result<Netlist> {
        let folder = tempfile::tempdir().unwrap();
        for (name, model) in MODELS {
            fs::create_dir(folder.path().join(name)).unwrap();
            fs::write(folder.path().join(name).join(format!("{name}.v")), model).unwrap();
        }
        Netlist::parse(text, "top.v", "top", folder.path())
    }

    fn failure(body: &str) -> String {
        let text = format!("module top (A, Y);\n  input A;\n  output Y;\n{body}endmodule\n");
        build(&text).unwrap_err().to_string()
    }

    #[test]
    fn escaped_names_aliases_constants_and_taps() {
        let text = "// two-input AND and constants\n\
                    module top (A, B, Y, Z, VPWR);\n\
                    input [1:0] A;\n\
                    input B;\n\
                    output Y;\n\
                    output [1:0] Z;\n\
                    inout VPWR;\n\
                    wire \\n1 ;\n\
                    wire [1:0] w;\n\
                    (* keep *)\n\
                    nand2 u1 (.A(A[1]), .B(\\A[0] ), .Y(\\n1 ), .VPWR(VPWR), .VGND());\n\
                    inv u2 (.A(n1), .Y(w[0])), u3 (.A(1'b0), .Y(w[1]));\n\
                    assign Y = w[0], Z = {B, w[1]};\n\
                    tap TAP_0 ();\n\
                    tap TAP_1 (.VPWR(VPWR), .VGND());\n\
                    endmodule\n";
        let netlist = build(text).unwrap();
        assert_eq!(netlist.inputs, ["A[1]", "A[0]", "B"]);
        assert_eq!(netlist.outputs, ["Y", "Z[1]", "Z[0]"]);
        assert_eq!(netlist.skipped, ["TAP_0", "TAP_1"]);
        assert_eq!(netlist.instances(), 3);

        let vectors = netlist.simulate().unwrap();
        assert_eq!(vectors.len(), 8);
        for (count, vector) in vectors.iter().enumerate() {
            let (a1, a0, b) = (count >> 2 & 1 == 1, count >> 1 & 1 == 1, count & 1 == 1);
            assert_eq!(vector.inputs, [a1, a0, b]);
            assert_eq!(vector.outputs, [a1 && a0, b, true], "vector {count}");
        }
    }

    #[test]
    fn each_fault_is_named() {
        let cases = [
            ("  nand3 u1 (.A(A), .B(A), .Y(Y));\n", "top.v, line 4: instance `u1` of `nand3` has no model"),
            ("  inv u1 (.A(A), .C(A), .Y(Y));\n", "top.v, line 4: `C` is not a pin of `inv` (instance `u1`)"),
            ("  inv u1 (.A(), .Y(Y));\n", "top.v, line 4: input `A` of instance `u1` (`inv`) is not connected"),
            ("  nand2 u1 (.A(A), .Y(Y));\n", "input `B` of instance `u1` (`nand2`) is not connected"),
            ("  wire n;\n  inv u1 (.A(n), .Y(Y));\n", "top.v, line 5: net `n` is read by instance `u1` (pin A) but never driven"),
            ("  wire n;\n  inv u1 (.A(A), .Y(n));\n", "top.v, line 3: net `Y` is read by output port `Y` but never driven"),
            (
                "  inv u1 (.A(A), .Y(Y));\n  inv u2 (.A(A), .Y(Y));\n",
                "top.v, line 5: net `Y` is driven by instance `u2` (pin Y) and already by instance `u1` (pin Y)",
            ),
            ("  inv u1 (.A(A), .Y(A));\n", "net `A` is driven by instance `u1` (pin Y) and already by input port `A`"),
            (
                "  wire n, m;\n  nand2 u1 (.A(A), .B(m), .Y(n));\n  inv u2 (.A(n), .Y(m));\n  assign Y = m;\n",
                "top.v, line 5: combinational loop through `u1` -> `u2` -> `u1`",
            ),
            ("  inv u1 (.A(A), .Y(Y));\n  always @(A) x = A;\n", "top.v, line 5: `always` is not read"),
            ("  inv u1 (A, Y);\n", "top.v, line 4: instance `u1`: expected a named connection"),
            ("  inv u1 (.A(B), .Y(Y));\n", "top.v, line 4: `B` is not declared"),
            ("  inv u1 (.A(A[1]), .Y(Y));\n", "top.v, line 4: `A` is not a bus"),
            ("  assign Y = ~A;\n", "top.v, line 4: only `assign net = net;`"),
            ("  assign Y = 1'bx;\n", "top.v, line 4: only `assign net = net;`"),
            ("  blank u1 (.Y(Y));\n", "the model of `blank` has no assign, but instance `u1` connects `Y`"),
            ("  `ifdef X\n", "top.v, line 4: compiler directive `ifdef is not read"),
            ("  inv u1 (.A(A), .Y(Y))\n", "top.v, line 5: expected `;`, found `endmodule`"),
        ];
        for (body, expected) in cases {
            let message = failure(body);
            assert!(message.contains(expected), "{body}: {message}");
        }
        let message = build("module other;\nendmodule\n").unwrap_err().to_string();
        assert_eq!(message, "top.v: no module `top`");
    }

    #[test]
    fn inputs_are_enumerated_up_to_the_limit() {
        let text = |width: usize| {
            format!(
                "module top (A, Y);\n  input [{}:0] A;\n  output Y;\n  inv u1 (.A(A[0]), .Y(Y));\nendmodule\n",
                width - 1
            )
        };
        let vectors = build(&text(MAX_INPUTS)).unwrap().simulate().unwrap();
        assert_eq!(vectors.len(), 1 << MAX_INPUTS);
        assert_eq!(vectors[1].outputs, [false]);

        let error = build(&text(MAX_INPUTS + 1))
            .unwrap()
            .simulate()
            .unwrap_err();
        assert_eq!(error.problem, Problem::TooManyInputs(MAX_INPUTS + 1));
    }

    #[test]
    fn sized_constants() {
        assert_eq!(constant("1'b1"), Ok(vec![true]));
        assert_eq!(constant("4'h9"), Ok(vec![true, false, false, true]));
        assert_eq!(constant("2'd2"), Ok(vec![true, false]));
        assert!(constant("1'b2").is_err());
        assert!(constant("2'd4").is_err());
        assert!(constant("1").is_err());
        assert!(constant("1'bz").is_err());
    }

    #[test]
    fn octal_and_binary_constants_of_several_bits() {
        assert_eq!(
            constant("6'o17"),
            Ok(vec![false, false, true, true, true, true])
        );
        assert_eq!(constant("2'b10"), Ok(vec![true, false]));
        assert_eq!(constant("4'sb0110"), Ok(vec![false, true, true, false]));
    }

    #[test]
    fn signed_constant_without_a_base_ends_at_its_s() {
        let words: Vec<Word> = lex("Y = 1's;\n", "top.v")
            .unwrap()
            .into_iter()
            .map(|token| token.word)
            .collect();
        assert_eq!(
            words,
            [
                Word::Name("Y".into()),
                Word::Mark('='),
                Word::Number("1's".into()),
                Word::Mark(';')
            ]
        );
    }

    #[test]
    fn lines_inside_block_comments_are_counted() {
        let message =
            failure("  /* one inverter,\n     fed from B\n  */\n  inv u1 (.A(B), .Y(Y));\n");
        assert!(
            message.contains("top.v, line 7: `B` is not declared"),
            "{message}"
        );
    }
}
