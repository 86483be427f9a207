use anyhow::{bail, Context, Result};
use std::io::{BufRead, BufReader, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, ChildStdin, ChildStdout, Command, Stdio};

/// ngspice in pipe mode on one deck, in a run folder of its own, with one thread
pub struct Session {
    child: Child,
    input: ChildStdin,
    output: BufReader<ChildStdout>,
    folder: PathBuf,
    log: std::fs::File,
    marker: usize,
}

/// Lines of ngspice that void a run
pub fn is_error(line: &str) -> bool {
    let lower = line.trim().to_ascii_lowercase();
    let prompt_free = match lower.find("-> ") {
        Some(index) if lower.starts_with("ngspice") => lower[index + 3..].to_string(),
        _ => lower.clone(),
    };
    if prompt_free.starts_with("echo ") {
        return false;
    }
    ["error", "fatal"].iter().any(|word| prompt_free.starts_with(word))
        || [
            "timestep too small",
            "simulation(s) aborted",
            "interrupted due to error",
            "no such vector",
            "singular matrix",
            "unable to open",
            "could not find",
            "undefined parameter",
            "no such command",
            "not a valid",
            "can't find",
            "cannot compute",
            "run aborted",
        ]
        .iter()
        .any(|phrase| prompt_free.contains(phrase))
}

fn program() -> String {
    std::env::var("CHARLIB_NGSPICE").unwrap_or_else(|_| "ngspice".to_string())
}

impl Session {
    /// Writes the deck and the .spiceinit into `folder` and starts ngspice on them
    pub fn start(folder: &Path, deck: &str, spiceinit: &str) -> Result<Session> {
        std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
        std::fs::write(folder.join("deck.sp"), deck)?;
        std::fs::write(folder.join(".spiceinit"), spiceinit)?;
        let log = std::fs::File::create(folder.join("session.log"))?;
        // stdbuf keeps ngspice's answers line by line, and 2>&1 keeps errors in order with them
        let mut child = Command::new("sh")
            .arg("-c")
            .arg(format!("exec stdbuf -oL -eL {} -p deck.sp 2>&1", program()))
            .current_dir(folder)
            .env("OMP_NUM_THREADS", "1")
            .stdin(Stdio::piped())
            .stdout(Stdio::piped())
            .stderr(Stdio::null())
            .spawn()
            .with_context(|| format!("cannot start {} in {}", program(), folder.display()))?;
        let input = child.stdin.take().context("ngspice has no input")?;
        let output = BufReader::new(child.stdout.take().context("ngspice has no output")?);
        let mut session = Session { child, input, output, folder: folder.to_path_buf(), log, marker: 0 };
        session.send(&["set num_threads=1".to_string()]).context("ngspice did not start")?;
        Ok(session)
    }

    pub fn folder(&self) -> &Path {
        &self.folder
    }

    /// Sends commands and waits until ngspice has answered all of them; any error line voids the run
    pub fn send(&mut self, commands: &[String]) -> Result<Vec<String>> {
        self.marker += 1;
        let marker = format!("charlib-mark-{}", self.marker);
        let mut text = String::new();
        for command in commands {
            text.push_str(command);
            text.push('\n');
        }
        text.push_str(&format!("echo {marker}\n"));
        if self.input.write_all(text.as_bytes()).and_then(|_| self.input.flush()).is_err() {
            return Err(self.ended());
        }
        let mut lines = Vec::new();
        loop {
            let mut line = String::new();
            let read = self.output.read_line(&mut line)?;
            if read == 0 {
                return Err(self.ended());
            }
            let _ = self.log.write_all(line.as_bytes());
            let line = line.trim_end().to_string();
            if line.trim() == marker {
                break;
            }
            if is_error(&line) {
                bail!("ngspice reported '{}' in {}", line.trim(), self.folder.display());
            }
            lines.push(line);
        }
        Ok(lines)
    }

    fn ended(&mut self) -> anyhow::Error {
        match self.child.wait() {
            Ok(status) => anyhow::anyhow!("ngspice ended ({status}) before it answered, in {}", self.folder.display()),
            Err(error) => anyhow::anyhow!("ngspice ended before it answered, in {}: {error}", self.folder.display()),
        }
    }

    /// Ends the session; a non-zero exit voids what it computed
    pub fn finish(mut self) -> Result<()> {
        let _ = writeln!(self.input, "quit");
        let _ = self.input.flush();
        let mut rest = String::new();
        let _ = std::io::Read::read_to_string(&mut self.output, &mut rest);
        let _ = self.log.write_all(rest.as_bytes());
        for line in rest.lines() {
            if is_error(line) {
                bail!("ngspice reported '{}' in {}", line.trim(), self.folder.display());
            }
        }
        let status = self.child.wait()?;
        if !status.success() {
            bail!("ngspice exited with {status} in {}", self.folder.display());
        }
        Ok(())
    }
}

impl Drop for Session {
    fn drop(&mut self) {
        let _ = self.child.kill();
        let _ = self.child.wait();
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn error_lines_void_a_run() {
        for line in [
            "Error: no such vector v(q)",
            "ngspice 4 -> error on line 3",
            "doAnalyses: TRAN:  Timestep too small; time = 1e-10",
            "run simulation(s) aborted",
            "foo: no such command available in ngspice",
            "Warning: singular matrix:  check node x",
        ] {
            assert!(is_error(line), "{line}");
        }
    }

    #[test]
    fn ordinary_lines_do_not() {
        for line in ["No. of Data Rows : 124", "ngspice 3 -> echo charlib-mark-2", "Note: Simulation executed from .control section", "v(a) = 1.0e+00", "Reference value :  6.6e-11"] {
            assert!(!is_error(line), "{line}");
        }
    }
}
