use thiserror::Error;

#[derive(Debug, Clone, PartialEq, Eq, Error)]
pub enum LibertyError {
    #[error("line {line}: unterminated comment")]
    UnterminatedComment { line: usize },
    #[error("line {line}: unterminated string")]
    UnterminatedString { line: usize },
    #[error("line {line}: unexpected character `{found}`")]
    UnexpectedCharacter { line: usize, found: char },
    #[error("line {line}: expected {expected}, found {found}")]
    Unexpected {
        line: usize,
        expected: String,
        found: String,
    },
    #[error("line {line}: group `{kind}` is never closed")]
    UnclosedGroup { line: usize, kind: String },
    #[error("line {line}: no library group")]
    MissingLibrary { line: usize },
    #[error("row {row}, field {field}: `{text}` is not a number")]
    BadNumber {
        row: usize,
        field: usize,
        text: String,
    },
}

type Result<T> = std::result::Result<T, LibertyError>;

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum Value {
    Simple(String),
    Complex(Vec<String>),
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Group {
    pub kind: String,
    pub args: Vec<String>,
    pub attributes: Vec<(String, Value)>,
    pub groups: Vec<Group>,
    pub line: usize,
}

impl Group {
    pub fn simple(&self, name: &str) -> Option<&str> {
        self.attributes.iter().find_map(|(key, value)| match value {
            Value::Simple(text) if key == name => Some(text.as_str()),
            _ => None,
        })
    }

    pub fn complex(&self, name: &str) -> Option<&[String]> {
        self.attributes.iter().find_map(|(key, value)| match value {
            Value::Complex(items) if key == name => Some(items.as_slice()),
            _ => None,
        })
    }

    pub fn children<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> {
        self.groups.iter().filter(move |group| group.kind == kind)
    }

    /// The first subgroup of this kind whose first argument matches, e.g. `child("cell", "lr_sc__inv_1")`.
    pub fn child(&self, kind: &str, arg: &str) -> Option<&Group> {
        self.groups.iter().find(|group| {
            group.kind == kind && group.args.first().is_some_and(|first| first == arg)
        })
    }
}

/// Splits table rows such as `"0.1, 0.2"` into numbers.
pub fn numbers(rows: &[String]) -> Result<Vec<Vec<f64>>> {
    rows.iter()
        .enumerate()
        .map(|(row, text)| {
            let fields: Vec<&str> = text.split(',').map(str::trim).collect();
            let count = fields.len();
            fields
                .into_iter()
                .enumerate()
                // Tolerate a trailing comma
                .filter(|&(field, item)| !(item.is_empty() && field + 1 == count && count > 1))
                .map(|(field, item)| {
                    item.parse::<f64>()
                        .ok()
                        .filter(|value| value.is_finite())
                        .ok_or_else(|| LibertyError::BadNumber {
                            row: row + 1,
                            field: field + 1,
                            text: item.to_string(),
                        })
                })
                .collect()
        })
        .collect()
}

#[derive(Debug, Clone, PartialEq, Eq)]
enum Symbol {
    Word(String),
    Quoted(String),
    Open,
    Close,
    BraceOpen,
    BraceClose,
    Semicolon,
    Colon,
    Comma,
    End,
}

impl Symbol {
    fn describe(&self) -> String {
        match self {
            Symbol::Word(word) => format!("`{word}`"),
            Symbol::Quoted(text) => format!("\"{text}\""),
            Symbol::Open => "`(`".to_string(),
            Symbol::Close => "`)`".to_string(),
            Symbol::BraceOpen => "`{`".to_string(),
            Symbol::BraceClose => "`}`".to_string(),
            Symbol::Semicolon => "`;`".to_string(),
            Symbol::Colon => "`:`".to_string(),
            Symbol::Comma => "`,`".to_string(),
            Symbol::End => "end of file".to_string(),
        }
    }
}

#[derive(Debug, Clone)]
struct Token {
    symbol: Symbol,
    line: usize,
}

fn is_word_char(c: char) -> bool {
    c.is_alphanumeric() || "_.-+[]!$/<>*&|^~'".contains(c)
}

// Spaces and tabs up to a newline, as after a `\` continuation
fn continuation_length(chars: &[char]) -> Option<usize> {
    let blanks = chars
        .iter()
        .take_while(|&&c| c == ' ' || c == '\t' || c == '\r')
        .count();
    (chars.get(blanks) == Some(&'\n')).then_some(blanks + 1)
}

fn lex(text: &str) -> Result<Vec<Token>> {
    let chars: Vec<char> = text.chars().collect();
    let mut tokens = Vec::new();
    let mut line = 1;
    let mut index = 0;

    while index < chars.len() {
        let c = chars[index];
        let next = chars.get(index + 1).copied();
        let start_line = line;

        let symbol = match c {
            '\n' => {
                line += 1;
                index += 1;
                continue;
            }
            c if c.is_whitespace() => {
                index += 1;
                continue;
            }

            // Comment
            '/' if next == Some('*') => {
                index += 2;
                loop {
                    match chars.get(index) {
                        None => return Err(LibertyError::UnterminatedComment { line: start_line }),
                        Some('*') if chars.get(index + 1) == Some(&'/') => {
                            index += 2;
                            break;
                        }
                        Some('\n') => line += 1,
                        Some(_) => {}
                    }
                    index += 1;
                }
                continue;
            }

            // Line continuation
            '\\' => match continuation_length(&chars[index + 1..]) {
                Some(length) => {
                    line += 1;
                    index += 1 + length;
                    continue;
                }
                None => return Err(LibertyError::UnexpectedCharacter { line, found: c }),
            },

            // Quoted string
            '"' => {
                let mut content = String::new();
                index += 1;
                loop {
                    match chars.get(index) {
                        None | Some('\n') => {
                            return Err(LibertyError::UnterminatedString { line: start_line })
                        }
                        Some('"') => {
                            index += 1;
                            break;
                        }
                        Some('\\') => match continuation_length(&chars[index + 1..]) {
                            Some(length) => {
                                line += 1;
                                index += 1 + length;
                            }
                            None => {
                                content.push('\\');
                                index += 1;
                            }
                        },
                        Some(&other) => {
                            content.push(other);
                            index += 1;
                        }
                    }
                }
                tokens.push(Token {
                    symbol: Symbol::Quoted(content),
                    line: start_line,
                });
                continue;
            }

            '(' => Symbol::Open,
            ')' => Symbol::Close,
            '{' => Symbol::BraceOpen,
            '}' => Symbol::BraceClose,
            ';' => Symbol::Semicolon,
            ':' => Symbol::Colon,
            ',' => Symbol::Comma,

            c if is_word_char(c) => {
                let mut word = String::new();
                while let Some(&letter) = chars.get(index) {
                    let comment = letter == '/' && chars.get(index + 1) == Some(&'*');
                    if !is_word_char(letter) || comment {
                        break;
                    }
                    word.push(letter);
                    index += 1;
                }
                tokens.push(Token {
                    symbol: Symbol::Word(word),
                    line,
                });
                continue;
            }

            other => return Err(LibertyError::UnexpectedCharacter { line, found: other }),
        };

        tokens.push(Token { symbol, line });
        index += 1;
    }

    tokens.push(Token {
        symbol: Symbol::End,
        line,
    });
    Ok(tokens)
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

    fn unexpected(&self, expected: &str) -> LibertyError {
        let token = self.peek();
        LibertyError::Unexpected {
            line: token.line,
            expected: expected.to_string(),
            found: token.symbol.describe(),
        }
    }

    fn skip_semicolon(&mut self) {
        if self.peek().symbol == Symbol::Semicolon {
            self.advance();
        }
    }

    // The `(` has already been consumed
    fn arguments(&mut self) -> Result<Vec<String>> {
        let mut args = Vec::new();
        loop {
            match self.peek().symbol.clone() {
                Symbol::Close => {
                    self.advance();
                    return Ok(args);
                }
                Symbol::Word(text) | Symbol::Quoted(text) => {
                    self.advance();
                    args.push(text);
                }
                _ => return Err(self.unexpected("an argument or `)`")),
            }
            match self.peek().symbol {
                Symbol::Comma => {
                    self.advance();
                }
                Symbol::Close => {}
                _ => return Err(self.unexpected("`,` or `)`")),
            }
        }
    }

    // The `{` has already been consumed
    fn body(&mut self, group: &mut Group) -> Result<()> {
        loop {
            let token = self.peek().clone();
            let name = match token.symbol {
                Symbol::BraceClose => {
                    self.advance();
                    return Ok(());
                }
                Symbol::Semicolon => {
                    self.advance();
                    continue;
                }
                Symbol::End => {
                    return Err(LibertyError::UnclosedGroup {
                        line: group.line,
                        kind: group.kind.clone(),
                    })
                }
                Symbol::Word(name) => name,
                _ => return Err(self.unexpected("an attribute or group")),
            };
            self.advance();

            match self.peek().symbol {
                Symbol::Colon => {
                    self.advance();
                    let value = match self.peek().symbol.clone() {
                        Symbol::Word(text) | Symbol::Quoted(text) => text,
                        _ => return Err(self.unexpected(&format!("a value for `{name}`"))),
                    };
                    self.advance();
                    group.attributes.push((name, Value::Simple(value)));
                    self.skip_semicolon();
                }
                Symbol::Open => {
                    self.advance();
                    let args = self.arguments()?;
                    if self.peek().symbol == Symbol::BraceOpen {
                        self.advance();
                        let mut child = Group {
                            kind: name,
                            args,
                            attributes: Vec::new(),
                            groups: Vec::new(),
                            line: token.line,
                        };
                        self.body(&mut child)?;
                        group.groups.push(child);
                    } else {
                        group.attributes.push((name, Value::Complex(args)));
                    }
                    self.skip_semicolon();
                }
                _ => return Err(self.unexpected(&format!("`:` or `(` after `{name}`"))),
            }
        }
    }
}

/// Reads the one top-level `library (NAME) { ... }` group.
pub fn parse(text: &str) -> Result<Group> {
    let mut parser = Parser {
        tokens: lex(text)?,
        position: 0,
    };

    let first = parser.peek().clone();
    match &first.symbol {
        Symbol::End => return Err(LibertyError::MissingLibrary { line: first.line }),
        Symbol::Word(word) if word == "library" => {}
        _ => return Err(parser.unexpected("a `library` group")),
    }
    parser.advance();

    if parser.peek().symbol != Symbol::Open {
        return Err(parser.unexpected("`(` after `library`"));
    }
    parser.advance();
    let args = parser.arguments()?;
    if parser.peek().symbol != Symbol::BraceOpen {
        return Err(parser.unexpected("`{` to open the library"));
    }
    parser.advance();

    let mut library = Group {
        kind: "library".to_string(),
        args,
        attributes: Vec::new(),
        groups: Vec::new(),
        line: first.line,
    };
    parser.body(&mut library)?;
    parser.skip_semicolon();

    if parser.peek().symbol != Symbol::End {
        return Err(parser.unexpected("end of file after the library group"));
    }
    Ok(library)
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIBRARY: &str = r#"/* lr_sc test corner */
library (lr_sc_tt) {
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf);
  cell ("lr_sc__inv_1") {
    area : 3.28 ;
    pin (A) {
      direction : input ;
      capacitance : 0.0021;
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.02");
          index_2 ("0.001, 0.002");
          values ("1, 2", \
                  "3, 4");
        }
      }
    }
  }
}
"#;

    #[test]
    fn small_library() {
        let library = parse(LIBRARY).unwrap();
        assert_eq!(library.args, ["lr_sc_tt"]);
        assert_eq!(library.line, 2);
        assert_eq!(library.simple("time_unit"), Some("1ns"));
        assert_eq!(
            library.complex("capacitive_load_unit"),
            Some(&["1".to_string(), "pf".to_string()][..])
        );

        let cell = library.child("cell", "lr_sc__inv_1").unwrap();
        assert_eq!(cell.simple("area"), Some("3.28"));
        assert_eq!(cell.children("pin").count(), 2);
        assert_eq!(
            cell.child("pin", "A").unwrap().simple("direction"),
            Some("input")
        );

        let output = cell.child("pin", "Y").unwrap();
        assert_eq!(output.simple("function"), Some("!A"));
        let timing = output.children("timing").next().unwrap();
        assert_eq!(timing.simple("related_pin"), Some("A"));
        assert_eq!(timing.line, 14);

        let rise = timing.child("cell_rise", "delay_2x2").unwrap();
        assert_eq!(
            numbers(rise.complex("index_1").unwrap()).unwrap(),
            [[0.01, 0.02]]
        );
        let values = rise.complex("values").unwrap();
        assert_eq!(values, ["1, 2", "3, 4"]);
        assert_eq!(numbers(values).unwrap(), [[1.0, 2.0], [3.0, 4.0]]);
    }

    #[test]
    fn missing_brace_fails_with_line() {
        let text = "library (x) {\n  cell (a) {\n    area : 1;\n  }\n";
        assert_eq!(
            parse(text).unwrap_err(),
            LibertyError::UnclosedGroup {
                line: 1,
                kind: "library".into()
            }
        );

        let error = parse("library (x) {\n}\n}\n").unwrap_err();
        assert!(
            matches!(error, LibertyError::Unexpected { line: 3, .. }),
            "{error}"
        );
    }

    #[test]
    fn unterminated_comment_fails() {
        let text = "library (x) {\n  /* area\n  cell (a) { }\n}\n";
        assert_eq!(
            parse(text).unwrap_err(),
            LibertyError::UnterminatedComment { line: 2 }
        );
    }

    #[test]
    fn other_syntax_errors_give_lines() {
        assert_eq!(
            parse("library (x) {\n  function : \"!A;\n}\n").unwrap_err(),
            LibertyError::UnterminatedString { line: 2 }
        );
        assert_eq!(
            parse("library (x) {\n  area : 3 @ ;\n}\n").unwrap_err(),
            LibertyError::UnexpectedCharacter {
                line: 2,
                found: '@'
            }
        );
        assert_eq!(
            parse("/* empty */\n\n").unwrap_err(),
            LibertyError::MissingLibrary { line: 3 }
        );
        assert!(matches!(
            parse("\ncell (a) { }\n").unwrap_err(),
            LibertyError::Unexpected { line: 2, .. }
        ));
    }

    #[test]
    fn garbled_number_is_named() {
        let rows = ["0.1, 0.2".to_string(), "0.3, 0.4x".to_string()];
        let error = numbers(&rows).unwrap_err();
        assert_eq!(
            error,
            LibertyError::BadNumber {
                row: 2,
                field: 2,
                text: "0.4x".into()
            }
        );
        assert!(error.to_string().contains("`0.4x`"));
    }
}
