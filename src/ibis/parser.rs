use super::IbisFile;

#[derive(Debug)]
pub struct ParseError {
    pub line: usize,
    pub message: String,
}

pub fn parse(_text: &str) -> Result<IbisFile, ParseError> {
    Err(ParseError { line: 0, message: "not written".into() })
}
