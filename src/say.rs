// Standard output

use std::fmt;
use std::io::Write;
use std::sync::OnceLock;

static FAILED: OnceLock<String> = OnceLock::new();

/// Writes one line to the standard output. A reader that closes it early
/// (`odrin report ... | head -2`) makes every write fail, and printing such
/// a failure would panic, so the line is dropped and the first error is kept
/// for `failure`. The run itself goes on to its end.
pub fn line(text: fmt::Arguments) {
    if FAILED.get().is_some() {
        return;
    }
    let mut out = std::io::stdout().lock();
    if let Err(error) = out.write_fmt(text).and_then(|()| out.write_all(b"\n")) {
        let _ = FAILED.set(error.to_string());
    }
}

/// Why the standard output could not be written, once a line was dropped.
pub fn failure() -> Option<&'static str> {
    FAILED.get().map(String::as_str)
}

/// A line on the standard output, as `println!` writes it, that is dropped
/// when the output is closed.
#[macro_export]
macro_rules! say {
    () => {
        $crate::say::line(format_args!(""))
    };
    ($($arg:tt)*) => {
        $crate::say::line(format_args!($($arg)*))
    };
}
