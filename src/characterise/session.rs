use std::io::{BufRead, BufReader, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, ChildStdin, Command, Stdio};
use std::sync::mpsc::{self, Receiver, RecvTimeoutError};
use std::time::{Duration, Instant};

use crate::spice;
use crate::{fail, write_text, Result};

const POLL: Duration = Duration::from_millis(100);
/// Silent polls before a process counts as hung. The longest quiet stretch of a healthy session is
/// one model load or one transient, a few seconds at most.
pub const POLL_LIMIT: usize = 3000;
const MARKER: &str = "kdd_batch_done";

/// One ngspice process in pipe mode, holding one circuit for as long as its owner needs it. Every
/// batch of commands ends in an echoed marker, and the lines up to it are that batch's output.
pub struct Session {
    name: String,
    folder: PathBuf,
    child: Child,
    input: ChildStdin,
    lines: Receiver<String>,
    log: std::fs::File,
    last: String,
    batches: usize,
    poll_limit: usize,
    started: Instant,
    pub load_seconds: f64,
}

impl Session {
    /// Starts ngspice in `folder`, loads `deck` and waits for it. `name` says whose process it is,
    /// for example the cell and the mode, and heads every error.
    pub fn start(name: &str, folder: &Path, deck: &str) -> Result<Session> {
        Session::start_with(name, folder, deck, POLL_LIMIT)
    }

    pub fn start_with(name: &str, folder: &Path, deck: &str, poll_limit: usize) -> Result<Session> {
        write_text(&folder.join(".spiceinit"), spice::SPICEINIT)?;
        write_text(&folder.join("deck.sp"), deck)?;
        let log = std::fs::File::create(folder.join("session.log")).map_err(|problem| crate::error(format!("{name}: {}: {problem}", folder.join("session.log").display())))?;

        // stdout and stderr share one pipe, so an error line stays in order with the marker after it
        let (reader, writer) = std::io::pipe().map_err(|problem| crate::error(format!("{name}: no pipe for ngspice: {problem}")))?;
        let error_writer = writer.try_clone().map_err(|problem| crate::error(format!("{name}: no pipe for ngspice: {problem}")))?;
        let spawned = Command::new("ngspice")
            .arg("-p")
            .current_dir(folder)
            .env("OMP_NUM_THREADS", "1")
            .env("SPICE_USERINIT_DIR", folder)
            .stdin(Stdio::piped())
            .stdout(writer)
            .stderr(error_writer)
            .spawn();
        let mut child = match spawned {
            Ok(child) => child,
            Err(problem) => fail!("{name}: ngspice could not be started: {problem}"),
        };
        let input = child.stdin.take().unwrap();
        let (sender, lines) = mpsc::channel();
        std::thread::spawn(move || {
            let mut reader = BufReader::new(reader);
            let mut bytes = Vec::new();
            // read as bytes, so a stray non-UTF-8 byte in ngspice's output can't end the session
            while matches!(reader.read_until(b'\n', &mut bytes), Ok(count) if count > 0) {
                let line = String::from_utf8_lossy(&bytes).trim_end_matches(['\n', '\r']).to_string();
                bytes.clear();
                if sender.send(line).is_err() {
                    break;
                }
            }
        });
        let mut session = Session { name: name.to_string(), folder: folder.to_path_buf(), child, input, lines, log, last: String::new(), batches: 0, poll_limit, started: Instant::now(), load_seconds: 0.0 };
        session.run(&["source deck.sp".to_string()])?;
        session.load_seconds = session.started.elapsed().as_secs_f64();
        Ok(session)
    }

    /// Sends the commands and returns what ngspice printed for them. An error line, a process that
    /// exits or one that stays silent for the poll limit ends the session with an error that names
    /// it and the last command sent.
    pub fn run(&mut self, commands: &[String]) -> Result<String> {
        self.batches += 1;
        let marker = format!("{MARKER}_{}", self.batches);
        let mut text = String::new();
        for command in commands.iter().chain([&format!("echo {marker}")]) {
            text += command;
            text += "\n";
        }
        if let Some(command) = commands.last() {
            self.last = command.clone();
        }
        if let Err(problem) = self.input.write_all(text.as_bytes()).and_then(|_| self.input.flush()) {
            return Err(self.ended(&format!("took no input ({problem})")));
        }

        let mut output = String::new();
        let mut silent = 0;
        loop {
            match self.lines.recv_timeout(POLL) {
                Ok(line) => {
                    silent = 0;
                    let _ = writeln!(self.log, "{line}");
                    if line.trim() == marker {
                        break;
                    }
                    // a prompt line carries the echo of the command that follows it
                    if is_prompt(&line) {
                        continue;
                    }
                    output += &line;
                    output += "\n";
                }
                Err(RecvTimeoutError::Timeout) => {
                    silent += 1;
                    if silent >= self.poll_limit {
                        let _ = self.child.kill();
                        let _ = self.child.wait();
                        return Err(self.ended(&format!("stopped answering for {silent} polls and was killed")));
                    }
                }
                Err(RecvTimeoutError::Disconnected) => {
                    let status = self.child.wait().map(|status| status.to_string()).unwrap_or_else(|problem| problem.to_string());
                    return Err(self.ended(&format!("exited ({status})")));
                }
            }
        }
        if let Some(line) = spice::errors(&output).first() {
            fail!("{}: ngspice reported '{line}' after '{}'; its log is {}", self.name, self.last, self.log_path().display());
        }
        Ok(output)
    }

    fn ended(&self, what: &str) -> crate::Error {
        crate::error(format!("{}: ngspice {what} while running '{}'; its log is {}", self.name, self.last, self.log_path().display()))
    }

    pub fn name(&self) -> &str {
        &self.name
    }

    pub fn log_path(&self) -> PathBuf {
        self.folder.join("session.log")
    }

    pub fn seconds(&self) -> f64 {
        self.started.elapsed().as_secs_f64()
    }

    pub fn pid(&self) -> u32 {
        self.child.id()
    }
}

fn is_prompt(line: &str) -> bool {
    line.strip_prefix("ngspice ").and_then(|rest| rest.split_once(" -> ")).is_some_and(|(count, _)| count.chars().all(|c| c.is_ascii_digit()))
}

impl Drop for Session {
    fn drop(&mut self) {
        let _ = self.input.write_all(b"quit\n");
        let _ = self.input.flush();
        let mut polls = 0;
        while polls < 50 && matches!(self.child.try_wait(), Ok(None)) {
            std::thread::sleep(POLL / 10);
            polls += 1;
        }
        let _ = self.child.kill();
        let _ = self.child.wait();
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const CIRCUIT: &str = "* session test\nv1 a 0 1\nr1 a 0 1k\n.end\n";

    fn folder(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("kilodaydrift-session-{name}-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    #[test]
    fn batches_return_their_own_output() {
        let folder = folder("batches");
        let mut session = Session::start("r1 test", &folder, CIRCUIT).unwrap();
        let first = session.run(&["op".into(), "print i(v1)".into()]).unwrap();
        assert!(!first.contains("ngspice"), "{first}");
        assert!(first.contains("i(v1) = -1"), "{first}");
        session.run(&["alter r1 = 2k".into()]).unwrap();
        let second = session.run(&["op".into(), "print i(v1)".into()]).unwrap();
        assert!(second.contains("i(v1) = -5") && !second.contains("i(v1) = -1"), "{second}");
        drop(session);
        std::fs::remove_dir_all(&folder).ok();
    }

    #[test]
    fn a_process_that_exits_mid_batch_names_itself_and_the_command() {
        let folder = folder("exits");
        let mut session = Session::start("kdd_hvt__inv_1 in mode nominal", &folder, CIRCUIT).unwrap();
        let kill = format!("shell kill -9 {}", session.pid());
        let problem = session.run(&["op".into(), kill, "print i(v1)".into()]).unwrap_err().0;
        assert!(problem.starts_with("kdd_hvt__inv_1 in mode nominal: ngspice exited"), "{problem}");
        assert!(problem.contains("'print i(v1)'") && problem.contains("session.log"), "{problem}");
        assert!(folder.join("session.log").is_file());
        std::fs::remove_dir_all(&folder).ok();
    }

    #[test]
    fn a_silent_process_is_killed_after_the_poll_limit() {
        let folder = folder("silent");
        let mut session = Session::start_with("kdd_hvt__inv_4 in mode safe", &folder, CIRCUIT, 20).unwrap();
        // a second of silence is 10 polls, inside the limit; thirty seconds is past it
        session.run(&["shell sleep 1".into()]).unwrap();
        let problem = session.run(&["shell sleep 30".into()]).unwrap_err().0;
        assert!(problem.contains("kdd_hvt__inv_4 in mode safe: ngspice stopped answering for 20 polls") && problem.contains("'shell sleep 30'"), "{problem}");
        std::fs::remove_dir_all(&folder).ok();
    }

    #[test]
    fn an_error_line_and_a_bad_deck_fail() {
        let folder = folder("errors");
        let mut session = Session::start("one", &folder, CIRCUIT).unwrap();
        let problem = session.run(&["bogus".into()]).unwrap_err().0;
        assert!(problem.contains("no such command") && problem.contains("after 'bogus'"), "{problem}");
        drop(session);
        assert!(Session::start("two", &folder, "* bad\nx1 a b nosuchcell\n.end\n").is_err());
        std::fs::remove_dir_all(&folder).ok();
    }
}
