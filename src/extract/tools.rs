//! Running Magic and Netgen, and filling the Tcl templates they read.

use std::fs::File;
use std::path::Path;
use std::process::{Command, ExitStatus, Stdio};
use std::time::{Duration, Instant};

/// Longest a Magic or Netgen run may take, seconds. Both take well under a
/// second for a standard cell.
pub const TOOL_TIMEOUT_S: u64 = 300;

/// How a tool run ended.
pub enum Ended {
    /// The process exited with this status.
    Exited(ExitStatus),
    /// The process ran past the timeout and was killed.
    TimedOut,
}

/// Runs `cmd` with standard input closed and standard output and error both
/// written to `log`; kills it (only this child) after `timeout`.
pub fn run_logged(mut cmd: Command, log: &Path, timeout: Duration) -> std::io::Result<Ended> {
    let out = File::create(log)?;
    let err = out.try_clone()?;
    let mut child = cmd
        .stdin(Stdio::null())
        .stdout(Stdio::from(out))
        .stderr(Stdio::from(err))
        .spawn()?;
    let start = Instant::now();
    loop {
        if let Some(st) = child.try_wait()? {
            return Ok(Ended::Exited(st));
        }
        if start.elapsed() > timeout {
            let _ = child.kill();
            let _ = child.wait();
            return Ok(Ended::TimedOut);
        }
        std::thread::sleep(Duration::from_millis(10));
    }
}

/// The last `n` lines of a text file, or a note that it cannot be read.
pub fn tail(path: &Path, n: usize) -> String {
    match std::fs::read(path) {
        Ok(bytes) => {
            let text = String::from_utf8_lossy(&bytes);
            let lines: Vec<&str> = text.lines().collect();
            lines[lines.len().saturating_sub(n)..].join("\n")
        }
        Err(e) => format!("(cannot read {}: {e})", path.display()),
    }
}

/// A string as one braced Tcl word, `{...}`. Refuses text that braces cannot
/// carry literally (braces, backslashes, line breaks).
pub fn tcl_word(s: &str) -> Result<String, String> {
    if s.is_empty() {
        return Err("empty".to_string());
    }
    if let Some(c) = s
        .chars()
        .find(|c| matches!(c, '{' | '}' | '\\' | '\n' | '\r'))
    {
        return Err(format!("contains {c:?}, which riage does not pass to Tcl"));
    }
    Ok(format!("{{{s}}}"))
}

/// Fills `{{NAME}}` placeholders of a template. Every placeholder in the
/// template must be given, and every value must be used.
pub fn render(template: &str, vars: &[(&str, String)]) -> Result<String, String> {
    let mut out = template.to_string();
    for (k, v) in vars {
        let key = format!("{{{{{k}}}}}");
        if !out.contains(&key) {
            return Err(format!("template has no placeholder {key}"));
        }
        out = out.replace(&key, v);
    }
    if let Some(p) = out.find("{{") {
        let end = out[p..].find("}}").map(|e| p + e + 2).unwrap_or(out.len());
        return Err(format!(
            "template placeholder {} was not filled",
            &out[p..end]
        ));
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn templates_fill_and_check() {
        let t = "load {{CELL}}\nextract path {{DIR}}\n";
        let r = render(t, &[("CELL", "{c}".into()), ("DIR", "{/tmp/x}".into())]).unwrap();
        assert_eq!(r, "load {c}\nextract path {/tmp/x}\n");
        assert!(
            render(t, &[("CELL", "c".into())])
                .unwrap_err()
                .contains("{{DIR}}")
        );
        assert!(render(t, &[("NOPE", "c".into())]).is_err());
    }

    #[test]
    fn tcl_words() {
        assert_eq!(tcl_word("/a b/c").unwrap(), "{/a b/c}");
        assert!(tcl_word("a{b").is_err());
        assert!(tcl_word("").is_err());
    }
}
