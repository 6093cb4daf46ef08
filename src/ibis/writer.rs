use super::IbisFile;

pub fn write(_file: &IbisFile) -> String {
    String::new()
}
