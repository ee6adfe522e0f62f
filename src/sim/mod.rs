//! Safe wrapper over libngspice's shared-library API.
//!
//! libngspice keeps all its state in process-wide globals, so there is one
//! simulator per process. [`Session`] is the handle to it: only one `Session`
//! may exist at a time ([`SimError::AlreadyInitialised`] otherwise); dropping
//! it releases the simulator for a later `Session` in the same process.
//!
//! Everything is synchronous (never the `bg_` commands). Every line ngspice
//! prints is captured into a log owned by the session, so errors quote
//! ngspice's own messages.
//!
//! Units: times in seconds, voltages in volts, currents in amperes,
//! capacitances in farads; device parameters in their SPICE units.
//!
//! ngspice quirks this module handles or exposes:
//! - Vector names are lower case; `v(y)` and `y` name the same vector
//!   (see [`vector_key`]).
//! - `alter` takes effect at the next analysis without `reset`; `reset`
//!   re-reads the circuit and so *undoes* every `alter`.
//! - `quit` ends ngspice for the rest of the process: ngspice 45 cannot be
//!   initialised again after it without writing into freed memory.
//! - Some load errors make ngspice give up ("cannot recover and awaits to be
//!   reset"). The session restarts ngspice (`ngSpice_Reset` +
//!   `ngSpice_Init`) and stays usable, except after an error in `.param` /
//!   `{...}` evaluation ("Please check your input netlist"): ngspice 45 keeps
//!   its parameter evaluator's failed state across a restart, so from then on
//!   no deck with parameters loads in this process and every call fails with
//!   [`SimError::Exited`]. Run each cell in its own process if a deck may be
//!   malformed.

mod ffi;
mod waves;

pub use waves::{Waves, vector_key};

use std::collections::{BTreeMap, VecDeque};
use std::ffi::{CStr, CString};
use std::marker::PhantomData;
use std::os::raw::{c_char, c_int, c_void};
use std::sync::atomic::{AtomicBool, AtomicI32, Ordering};
use std::sync::{Mutex, MutexGuard, OnceLock};

/// How many lines of ngspice output the log keeps (oldest dropped first).
pub const LOG_CAP: usize = 20_000;
/// How many lines an error quotes from the failing call's output.
const TAIL: usize = 30;

/// Errors from the simulator. Variants that come from ngspice carry the
/// lines ngspice printed while failing (`log_tail`, oldest first).
#[derive(Debug, Clone, PartialEq, thiserror::Error)]
pub enum SimError {
    /// `ngSpice_Init` or the start-up settings failed.
    #[error("ngspice initialisation failed: {msg}{}", quote(.log_tail))]
    Init { msg: String, log_tail: Vec<String> },
    /// A second [`Session`] was asked for while one is alive.
    #[error(
        "a ngspice Session already exists in this process (libngspice is a process-wide \
         singleton: drop the first Session, or simulate in another process)"
    )]
    AlreadyInitialised,
    /// The deck was rejected by ngspice; `msg` quotes the first distinct
    /// error lines (the cause; later ones are often knock-on errors).
    #[error("ngspice could not load the deck: {msg}{}", quote(.log_tail))]
    Load { msg: String, log_tail: Vec<String> },
    /// A control command failed (nonzero return or an error line).
    #[error("ngspice command `{cmd}` failed{}", quote(.log_tail))]
    Command { cmd: String, log_tail: Vec<String> },
    /// A transient analysis failed: an error line, non-convergence
    /// ("Timestep too small"), or a run that stopped before `tstop`.
    #[error("ngspice transient `{cmd}` failed{}", quote(.log_tail))]
    Tran { cmd: String, log_tail: Vec<String> },
    /// A requested vector does not exist in the result.
    #[error("no vector `{name}` in the ngspice result (available: {})", .available.join(", "))]
    MissingVector {
        name: String,
        available: Vec<String>,
    },
    /// A requested vector holds complex data; only real data is copied out.
    #[error("vector `{name}` holds complex data; only real vectors are supported")]
    NotReal { name: String },
    /// ngspice exited (`quit`, or an error it cannot recover from); this
    /// session cannot use it any more. `log_tail` is what ngspice printed
    /// up to the exit.
    #[error("ngspice has exited (status {status}) and cannot be used by this session{}", quote(.log_tail))]
    Exited { status: i32, log_tail: Vec<String> },
}

fn quote(lines: &[String]) -> String {
    if lines.is_empty() {
        String::from(" (ngspice printed nothing)")
    } else {
        format!("; ngspice said:\n  {}", lines.join("\n  "))
    }
}

/// Log of ngspice output: the last [`LOG_CAP`] lines.
#[derive(Default)]
struct Log {
    lines: VecDeque<String>,
    /// Number of lines ever pushed; line `i` of `lines` has sequence number
    /// `total - lines.len() + i`.
    total: u64,
}

impl Log {
    fn push(&mut self, line: String) {
        if self.lines.len() == LOG_CAP {
            self.lines.pop_front();
        }
        self.lines.push_back(line);
        self.total += 1;
    }

    /// Lines with sequence number `>= seq` still held.
    fn since(&self, seq: u64) -> Vec<String> {
        let first = self.total - self.lines.len() as u64;
        let from = (seq.saturating_sub(first) as usize).min(self.lines.len());
        self.lines.range(from..).cloned().collect()
    }

    fn tail(&self, n: usize) -> Vec<String> {
        let from = self.lines.len().saturating_sub(n);
        self.lines.range(from..).cloned().collect()
    }
}

/// State the callbacks write; leaked once, lives for the process, handed to
/// ngspice as the callbacks' user pointer.
struct Shared {
    log: Mutex<Log>,
    last_status: Mutex<String>,
    /// ngspice called ControlledExit.
    exited: AtomicBool,
    exit_status: AtomicI32,
    /// The exit was a `quit` command, not an error.
    quit: AtomicBool,
    /// What ngspice had printed when it exited.
    exit_tail: Mutex<Vec<String>>,
    /// ngspice's parameter evaluator failed; see the module docs.
    numparam_dead: AtomicBool,
    bg_running: AtomicBool,
}

fn lock<T>(m: &Mutex<T>) -> MutexGuard<'_, T> {
    m.lock().unwrap_or_else(|e| e.into_inner())
}

/// Set while a [`Session`] is alive.
static IN_USE: AtomicBool = AtomicBool::new(false);
/// The state handed to `ngSpice_Init`.
static SHARED: OnceLock<Result<&'static Shared, String>> = OnceLock::new();

/// # Safety
/// `user` must be NULL or the `&'static Shared` given to `ngSpice_Init`.
unsafe fn shared_from<'a>(user: *mut c_void) -> Option<&'a Shared> {
    // SAFETY: per the contract above.
    unsafe { (user as *const Shared).as_ref() }
}

/// `SendChar`: every line ngspice prints, with its `stdout `/`stderr `
/// prefix removed.
unsafe extern "C" fn cb_send_char(s: *mut c_char, _id: c_int, user: *mut c_void) -> c_int {
    // SAFETY: ngspice hands back the user pointer from ngSpice_Init and a
    // NUL-terminated string valid for the call.
    let Some(sh) = (unsafe { shared_from(user) }) else {
        return 0;
    };
    if s.is_null() {
        return 0;
    }
    let raw = unsafe { CStr::from_ptr(s) }.to_string_lossy();
    let text = raw
        .strip_prefix("stderr ")
        .or_else(|| raw.strip_prefix("stdout "))
        .unwrap_or(&raw);
    let mut log = lock(&sh.log);
    for l in text.split('\n') {
        log.push(l.trim_end_matches('\r').to_string());
    }
    0
}

/// `SendStat`: keeps the last status string.
unsafe extern "C" fn cb_send_stat(s: *mut c_char, _id: c_int, user: *mut c_void) -> c_int {
    // SAFETY: as in `cb_send_char`.
    if let Some(sh) = unsafe { shared_from(user) }.filter(|_| !s.is_null()) {
        let t = unsafe { CStr::from_ptr(s) }.to_string_lossy().into_owned();
        *lock(&sh.last_status) = t;
    }
    0
}

/// `ControlledExit`: records the exit; riage cannot unload the library.
unsafe extern "C" fn cb_exit(
    status: c_int,
    _immediate: bool,
    quit: bool,
    _id: c_int,
    user: *mut c_void,
) -> c_int {
    // SAFETY: as in `cb_send_char`.
    if let Some(sh) = unsafe { shared_from(user) } {
        sh.quit.store(quit, Ordering::SeqCst);
        let tail = lock(&sh.log).tail(TAIL);
        *lock(&sh.exit_tail) = tail;
        sh.exit_status.store(status, Ordering::SeqCst);
        sh.exited.store(true, Ordering::SeqCst);
    }
    status
}

/// `BGThreadRunning`. ngspice's own example names the flag `noruns`: it is
/// true when the background thread is *not* running.
unsafe extern "C" fn cb_bg_running(not_running: bool, _id: c_int, user: *mut c_void) -> c_int {
    // SAFETY: as in `cb_send_char`.
    if let Some(sh) = unsafe { shared_from(user) } {
        sh.bg_running.store(!not_running, Ordering::SeqCst);
    }
    0
}

fn init_shared() -> Result<&'static Shared, String> {
    let sh: &'static Shared = Box::leak(Box::new(Shared {
        log: Mutex::new(Log::default()),
        last_status: Mutex::new(String::new()),
        exited: AtomicBool::new(false),
        exit_status: AtomicI32::new(0),
        quit: AtomicBool::new(false),
        exit_tail: Mutex::new(Vec::new()),
        numparam_dead: AtomicBool::new(false),
        bg_running: AtomicBool::new(false),
    }));
    ng_init(sh)?;
    Ok(sh)
}

/// `ngSpice_Init` with riage's callbacks and `sh` as the user pointer.
fn ng_init(sh: &'static Shared) -> Result<(), String> {
    // SAFETY: the callbacks match the typedefs in sharedspice.h and `sh`
    // lives for the process. (`ngSpice_nospiceinit` is not used: in
    // ngspice 45 it crashes when called before `ngSpice_Init`.)
    let rc = unsafe {
        ffi::ngSpice_Init(
            Some(cb_send_char),
            Some(cb_send_stat),
            Some(cb_exit),
            None,
            None,
            Some(cb_bg_running),
            sh as *const Shared as *mut c_void,
        )
    };
    if rc != 0 {
        return Err(format!("ngSpice_Init returned {rc}"));
    }
    Ok(())
}

/// Does this line of ngspice output report an error? Warnings and notes do
/// not; neither do rows of the node-voltage tables ngspice prints (a node
/// name may contain any word).
fn is_error_line(line: &str) -> bool {
    let t = line.trim().to_ascii_lowercase();
    if t.is_empty() || t.starts_with("warning") || t.starts_with("note") {
        return false;
    }
    let words: Vec<&str> = t.split_whitespace().collect();
    if (2..=4).contains(&words.len())
        && words[1..]
            .iter()
            .all(|w| w.trim_end_matches('*').parse::<f64>().is_ok() || *w == "*")
    {
        return false;
    }
    const PATTERNS: [&str; 19] = [
        "error",
        "fatal",
        "undefined",
        "could not find",
        "can't find",
        "cannot",
        "unknown",
        "not found",
        "no such",
        "aborted",
        "too small",
        "failed",
        "not supported",
        "unrecognized",
        "not allowed",
        "unable to",
        "is ignored",
        "please check your input",
        "no circuit",
    ];
    PATTERNS.iter().any(|p| t.contains(p))
}

fn tail_of(lines: &[String], n: usize) -> Vec<String> {
    lines[lines.len().saturating_sub(n)..].to_vec()
}

/// Copies a NULL-terminated `char**` owned by ngspice.
///
/// # Safety
/// `p` must be NULL or a NULL-terminated array of C strings.
unsafe fn string_array(p: *mut *mut c_char) -> Vec<String> {
    let mut out = Vec::new();
    if p.is_null() {
        return out;
    }
    let mut i = 0;
    loop {
        // SAFETY: the array is NULL-terminated per the contract above.
        let s = unsafe { *p.add(i) };
        if s.is_null() {
            break;
        }
        out.push(unsafe { CStr::from_ptr(s) }.to_string_lossy().into_owned());
        i += 1;
    }
    out
}

/// Formats a number so that ngspice reads back exactly the same `f64`.
fn num(x: f64) -> String {
    format!("{x:e}")
}

/// The handle to the process's ngspice. Every call takes `&mut self`; the
/// handle may move between threads but is not shared (not `Sync`).
pub struct Session {
    sh: &'static Shared,
    /// Opts out of `Sync`.
    _not_sync: PhantomData<std::cell::Cell<()>>,
}

impl std::fmt::Debug for Session {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        f.debug_struct("Session")
            .field("exited", &self.has_exited())
            .finish()
    }
}

impl Session {
    /// Starts libngspice (once per process) or takes it over from a dropped
    /// session, removes any leftover circuit and plots, and sets
    /// `num_threads=1` (one thread per ngspice run), `noaskquit` and
    /// `nomoremode`. A `.spiceinit` in the working or home directory is read
    /// by ngspice as usual.
    ///
    /// Fails with [`SimError::AlreadyInitialised`] while another `Session`
    /// is alive, and with [`SimError::Exited`] if ngspice cannot be brought
    /// back after an earlier exit.
    pub fn new() -> Result<Session, SimError> {
        if IN_USE.swap(true, Ordering::SeqCst) {
            return Err(SimError::AlreadyInitialised);
        }
        let sh = match SHARED.get_or_init(init_shared) {
            Ok(sh) => *sh,
            Err(msg) => {
                IN_USE.store(false, Ordering::SeqCst);
                return Err(SimError::Init {
                    msg: msg.clone(),
                    log_tail: Vec::new(),
                });
            }
        };
        // From here on, dropping `s` releases IN_USE.
        let mut s = Session {
            sh,
            _not_sync: PhantomData,
        };
        if s.has_exited() {
            s.restart()?;
        } else {
            s.settings()?;
        }
        // A previous Session may have left a circuit and plots behind.
        s.clear()?;
        Ok(s)
    }

    /// The defaults every session runs with.
    fn settings(&mut self) -> Result<(), SimError> {
        for c in ["set num_threads=1", "set noaskquit", "set nomoremode"] {
            self.command(c).map_err(|e| SimError::Init {
                msg: e.to_string(),
                log_tail: Vec::new(),
            })?;
        }
        Ok(())
    }

    /// Brings ngspice back after an error exit: `ngSpice_Reset` then a
    /// fresh `ngSpice_Init` (the restart sequence sharedspice documents),
    /// then the settings. Refused once the parameter evaluator is dead, and
    /// after `quit`: in ngspice 45 `quit` tears ngspice down, a further
    /// `ngSpice_Reset` double-frees and aborts, and `ngSpice_Init` alone
    /// writes into memory `quit` freed (valgrind: "Invalid write of size 8"
    /// inside `ngSpice_Init`, the block freed by the `quit` command), which
    /// aborted the process now and then ("corrupted double-linked list").
    /// After `quit`, start a new process.
    fn restart(&mut self) -> Result<(), SimError> {
        if self.sh.numparam_dead.load(Ordering::SeqCst) || self.sh.quit.load(Ordering::SeqCst) {
            return Err(self.exited_error());
        }
        let start = self.seq();
        // SAFETY: plain call into the library after an error exit.
        unsafe {
            ffi::ngSpice_Reset();
        }
        ng_init(self.sh).map_err(|msg| SimError::Init {
            msg,
            log_tail: tail_of(&self.lines_since(start), TAIL),
        })?;
        self.sh.exited.store(false, Ordering::SeqCst);
        self.settings()
    }

    fn exited_error(&self) -> SimError {
        let mut log_tail = lock(&self.sh.exit_tail).clone();
        if self.sh.quit.load(Ordering::SeqCst) {
            log_tail.push(
                "(riage: ngspice was quit in this process; ngspice 45 cannot be initialised \
                 again after `quit` without corrupting its memory, so start a new process)"
                    .to_string(),
            );
        }
        if self.sh.numparam_dead.load(Ordering::SeqCst) {
            log_tail.push(
                "(riage: ngspice's parameter evaluator stays failed after a .param/{...} error; \
                 no further deck can be loaded in this process)"
                    .to_string(),
            );
        }
        SimError::Exited {
            status: self.sh.exit_status.load(Ordering::SeqCst),
            log_tail,
        }
    }

    fn check_alive(&self) -> Result<(), SimError> {
        if self.has_exited() {
            Err(self.exited_error())
        } else {
            Ok(())
        }
    }

    fn seq(&self) -> u64 {
        lock(&self.sh.log).total
    }

    fn lines_since(&self, seq: u64) -> Vec<String> {
        lock(&self.sh.log).since(seq)
    }

    /// Sends one command; returns ngspice's return code and the lines it
    /// printed. No error interpretation beyond a dead library.
    fn raw_command(&mut self, cmd: &str) -> Result<(c_int, Vec<String>), SimError> {
        self.check_alive()?;
        let fail = |why: &str| SimError::Command {
            cmd: cmd.to_string(),
            log_tail: vec![format!("(riage: {why})")],
        };
        if self.sh.bg_running.load(Ordering::SeqCst) {
            return Err(fail(
                "an ngspice background run is active; riage runs synchronously",
            ));
        }
        let c = CString::new(cmd).map_err(|_| fail("command contains a NUL byte"))?;
        let mut buf = c.into_bytes_with_nul();
        let start = self.seq();
        // SAFETY: `buf` is a NUL-terminated, writable buffer that outlives
        // the synchronous call.
        let rc = unsafe { ffi::ngSpice_Command(buf.as_mut_ptr() as *mut c_char) };
        let lines = self.lines_since(start);
        self.check_alive()?;
        Ok((rc, lines))
    }

    /// Runs one ngspice control command synchronously (e.g.
    /// `"option reltol=1e-4"`, `"set temp=25"`). Fails if ngspice returns
    /// nonzero or prints an error line; the error quotes what it printed.
    /// `quit` makes every later call fail with [`SimError::Exited`].
    pub fn command(&mut self, cmd: &str) -> Result<(), SimError> {
        let (rc, lines) = self.raw_command(cmd)?;
        if rc != 0 || lines.iter().any(|l| is_error_line(l)) {
            return Err(SimError::Command {
                cmd: cmd.to_string(),
                log_tail: tail_of(&lines, TAIL),
            });
        }
        Ok(())
    }

    /// Removes every loaded circuit and every plot except `const`.
    fn clear(&mut self) -> Result<(), SimError> {
        // `remcirc` removes the current circuit; repeat until ngspice says
        // there is none. Bounded so a changed message cannot loop forever.
        for _ in 0..1_000 {
            let (_, lines) = self.raw_command("remcirc")?;
            if lines.is_empty()
                || lines
                    .iter()
                    .any(|l| l.to_ascii_lowercase().contains("no circuit"))
            {
                break;
            }
        }
        self.destroy_plots()
    }

    fn destroy_plots(&mut self) -> Result<(), SimError> {
        let (_, lines) = self.raw_command("destroy all")?;
        if lines.iter().any(|l| is_error_line(l)) {
            return Err(SimError::Command {
                cmd: "destroy all".to_string(),
                log_tail: tail_of(&lines, TAIL),
            });
        }
        Ok(())
    }

    /// Loads a circuit (`ngSpice_Circ`), replacing any circuit and plots
    /// loaded before. `deck` is the netlist text, one card per line; the
    /// title line is supplied here, so the first line of `deck` is an
    /// ordinary card, and `.end` is appended if missing. Fails with
    /// [`SimError::Load`] quoting ngspice when it reports an error (unknown
    /// model or subcircuit, undefined parameter, missing include file, ...).
    /// See the module docs for which load errors leave the session usable.
    pub fn load_deck(&mut self, deck: &str) -> Result<(), SimError> {
        self.check_alive()?;
        self.clear()?;
        let mut lines: Vec<&str> = vec!["* riage deck"];
        lines.extend(deck.lines());
        let has_end = lines
            .iter()
            .rev()
            .find(|l| !l.trim().is_empty())
            .is_some_and(|l| l.trim().eq_ignore_ascii_case(".end"));
        if !has_end {
            lines.push(".end");
        }
        let mut cstrs = Vec::with_capacity(lines.len());
        for (i, l) in lines.iter().enumerate() {
            cstrs.push(CString::new(*l).map_err(|_| SimError::Load {
                msg: format!("deck line {i} contains a NUL byte"),
                log_tail: Vec::new(),
            })?);
        }
        let mut ptrs: Vec<*mut c_char> = cstrs.iter().map(|c| c.as_ptr() as *mut c_char).collect();
        ptrs.push(std::ptr::null_mut());
        let start = self.seq();
        // SAFETY: `ptrs` is a NULL-terminated array of NUL-terminated
        // strings, alive for the synchronous call; ngspice copies them.
        let rc = unsafe { ffi::ngSpice_Circ(ptrs.as_mut_ptr()) };
        drop(cstrs);
        let out = self.lines_since(start);
        let exited = self.has_exited();
        let mut errors: Vec<String> = Vec::new();
        for l in out.iter().filter(|l| is_error_line(l)) {
            let t = l.trim().to_string();
            if !errors.contains(&t) {
                errors.push(t);
            }
        }
        if rc == 0 && errors.is_empty() && !exited {
            return Ok(());
        }
        // The first errors are the cause; later ones are often knock-on
        // errors (an undefined parameter makes every model bin fail).
        const FIRST: usize = 6;
        let mut msg = if errors.is_empty() {
            format!("ngSpice_Circ returned {rc}")
        } else {
            let mut m = errors[..errors.len().min(FIRST)].join(" | ");
            if errors.len() > FIRST {
                m += &format!(
                    " | ... ({} more distinct error lines)",
                    errors.len() - FIRST
                );
            }
            m
        };
        if exited {
            let status = self.sh.exit_status.load(Ordering::SeqCst);
            msg += &format!(" [ngspice gave up on the deck (exit status {status})");
            if out.iter().any(|l| {
                l.to_ascii_lowercase()
                    .contains("please check your input netlist")
            }) {
                self.sh.numparam_dead.store(true, Ordering::SeqCst);
                msg += "; its parameter evaluator cannot recover, so this process cannot \
                        load another deck]";
            } else {
                match self.restart() {
                    Ok(()) => msg += " and was restarted]",
                    Err(e) => msg += &format!(" and could not be restarted: {e}]"),
                }
            }
        }
        Err(SimError::Load {
            msg,
            log_tail: tail_of(&out, TAIL),
        })
    }

    /// `alter <target> = <value>`: changes a device or device parameter of
    /// the loaded circuit, e.g. `alter("cl", 5e-15)` (farads) or
    /// `alter("@m.xdut.x1.msky130_fd_pr__pfet_01v8_hvt[delvto]", -0.064)`
    /// (volts). Takes effect at the next analysis; `reset` undoes it.
    pub fn alter(&mut self, target: &str, value: f64) -> Result<(), SimError> {
        self.command(&format!("alter {target} = {}", num(value)))
    }

    /// `alter <target> = [ v0 v1 ... ]`: sets a vector-valued parameter,
    /// e.g. a pulse source `alter_vector("@va[pulse]", &[0.0, 1.8, 1e-10,
    /// 2e-11, 2e-11, 1e-9, 4e-9])` (V1 and V2 in volts, then TD, TR, TF,
    /// PW, PER in seconds).
    pub fn alter_vector(&mut self, target: &str, values: &[f64]) -> Result<(), SimError> {
        let vals: Vec<String> = values.iter().map(|v| num(*v)).collect();
        self.command(&format!("alter {target} = [ {} ]", vals.join(" ")))
    }

    /// Reads one real number: a device parameter such as
    /// `@m.xdut.x1.msky130_fd_pr__pfet_01v8_hvt[delvto]` (in that
    /// parameter's SPICE unit, here volts) or any scalar expression
    /// ngspice's `let` accepts. Fails if the value is not a single number.
    pub fn param(&mut self, target: &str) -> Result<f64, SimError> {
        let v = self.param_values(target)?;
        match v.as_slice() {
            [x] => Ok(*x),
            _ => Err(SimError::Command {
                cmd: format!("let riage_param_tmp = {target}"),
                log_tail: vec![format!("(riage: expected one value, got {})", v.len())],
            }),
        }
    }

    /// Reads a vector-valued device parameter or expression, e.g.
    /// `@va[pulse]` (7 numbers).
    pub fn param_values(&mut self, target: &str) -> Result<Vec<f64>, SimError> {
        let cmd = format!("let riage_param_tmp = {target}");
        self.command(&cmd)?;
        let v = self.copy_vector("riage_param_tmp");
        let _ = self.raw_command("unlet riage_param_tmp");
        v.map_err(|e| SimError::Command {
            cmd,
            log_tail: vec![e.to_string()],
        })
    }

    /// Copies vector `name` (resolved in the current plot) into owned memory.
    fn copy_vector(&mut self, name: &str) -> Result<Vec<f64>, SimError> {
        self.check_alive()?;
        let missing = |s: &mut Session| SimError::MissingVector {
            name: name.to_string(),
            available: s.current_vectors(),
        };
        let Ok(c) = CString::new(name) else {
            return Err(missing(self));
        };
        let mut buf = c.into_bytes_with_nul();
        // SAFETY: NUL-terminated buffer alive for the call. The returned
        // struct and data belong to ngspice and are copied before any other
        // ngspice call.
        unsafe {
            let vi = ffi::ngGet_Vec_Info(buf.as_mut_ptr() as *mut c_char);
            if vi.is_null() {
                return Err(missing(self));
            }
            let vi = &*vi;
            let n = usize::try_from(vi.v_length).unwrap_or(0);
            if vi.v_realdata.is_null() {
                if !vi.v_compdata.is_null() {
                    return Err(SimError::NotReal {
                        name: name.to_string(),
                    });
                }
                if n == 0 {
                    return Ok(Vec::new());
                }
                return Err(missing(self));
            }
            Ok(std::slice::from_raw_parts(vi.v_realdata, n).to_vec())
        }
    }

    /// Name of the current plot (e.g. `tran1`, `const`).
    pub fn current_plot(&mut self) -> String {
        // SAFETY: ngspice returns NULL or a C string it owns.
        unsafe {
            let p = ffi::ngSpice_CurPlot();
            if p.is_null() {
                String::new()
            } else {
                CStr::from_ptr(p).to_string_lossy().into_owned()
            }
        }
    }

    /// Names of all plots ngspice holds, newest first. `const` is always
    /// there; after every [`Session::tran`] or [`Session::op`] it is the
    /// only one.
    pub fn plots(&mut self) -> Vec<String> {
        // SAFETY: ngspice returns a NULL-terminated array it owns.
        unsafe { string_array(ffi::ngSpice_AllPlots()) }
    }

    /// Sorted vector names of the current plot.
    fn current_vectors(&mut self) -> Vec<String> {
        let plot = self.current_plot();
        let Ok(c) = CString::new(plot) else {
            return Vec::new();
        };
        let mut buf = c.into_bytes_with_nul();
        // SAFETY: NUL-terminated buffer; ngspice returns an array it owns.
        let mut v = unsafe { string_array(ffi::ngSpice_AllVecs(buf.as_mut_ptr() as *mut c_char)) };
        v.sort();
        v
    }

    /// Runs `tran <tstep> <tstop> 0 <tmax>` synchronously, copies `time`
    /// and each of `vectors` out of ngspice, then destroys the plot so
    /// nothing accumulates. `vectors` are node names (`"y"` or `"v(y)"`) or
    /// branch currents (`"vdd#branch"` or `"i(vdd)"`), any case; the result
    /// is keyed by [`vector_key`].
    ///
    /// `tstep_s` (print step), `tstop_s` and `tmax_s` (largest internal
    /// step; 0 lets ngspice choose) are seconds. Fails with
    /// [`SimError::Tran`] quoting ngspice on an error line, non-convergence
    /// ("Timestep too small"), or a run that stops before `tstop_s`; with
    /// [`SimError::MissingVector`] if a vector does not exist.
    pub fn tran(
        &mut self,
        tstep_s: f64,
        tstop_s: f64,
        tmax_s: f64,
        vectors: &[&str],
    ) -> Result<Waves, SimError> {
        let cmd = format!("tran {} {} 0 {}", num(tstep_s), num(tstop_s), num(tmax_s));
        let before = self.current_plot();
        let result = self
            .raw_command(&cmd)
            .and_then(|(rc, lines)| self.collect_tran(&cmd, rc, &lines, &before, tstop_s, vectors));
        // Drop whatever the run made, failed or not.
        if !self.has_exited() {
            let cleaned = self.destroy_plots();
            if result.is_ok() {
                cleaned?;
            }
        }
        result
    }

    fn collect_tran(
        &mut self,
        cmd: &str,
        rc: c_int,
        lines: &[String],
        before: &str,
        tstop_s: f64,
        vectors: &[&str],
    ) -> Result<Waves, SimError> {
        let fail = |extra: Option<String>| {
            let mut log_tail = tail_of(lines, TAIL);
            log_tail.extend(extra);
            SimError::Tran {
                cmd: cmd.to_string(),
                log_tail,
            }
        };
        if rc != 0 || lines.iter().any(|l| is_error_line(l)) {
            return Err(fail(None));
        }
        let plot = self.current_plot();
        if plot == before || !plot.starts_with("tran") {
            return Err(fail(Some(format!(
                "(riage: no new transient plot; current plot is `{plot}`)"
            ))));
        }
        let time = self.copy_vector("time")?;
        let end = time.last().copied().unwrap_or(f64::NEG_INFINITY);
        if time.len() < 2 || end < tstop_s * (1.0 - 1e-9) {
            return Err(fail(Some(format!(
                "(riage: run stopped at t = {end:e} s before tstop = {tstop_s:e} s)"
            ))));
        }
        let mut signals = BTreeMap::new();
        for name in vectors {
            let data = self.copy_vector(name)?;
            if data.len() != time.len() {
                return Err(fail(Some(format!(
                    "(riage: vector `{name}` has {} points, time has {})",
                    data.len(),
                    time.len()
                ))));
            }
            signals.insert(vector_key(name), data);
        }
        Ok(Waves { time, signals })
    }

    /// Runs an operating-point analysis and returns every vector of the
    /// result by lower-case name (node voltages in volts, `x#branch`
    /// currents in amperes); the plot is destroyed afterwards.
    pub fn op(&mut self) -> Result<BTreeMap<String, f64>, SimError> {
        let cmd = "op";
        let before = self.current_plot();
        let result = self.raw_command(cmd).and_then(|(rc, lines)| {
            let plot = self.current_plot();
            if rc != 0
                || lines.iter().any(|l| is_error_line(l))
                || plot == before
                || !plot.starts_with("op")
            {
                return Err(SimError::Command {
                    cmd: cmd.to_string(),
                    log_tail: tail_of(&lines, TAIL),
                });
            }
            let mut out = BTreeMap::new();
            for name in self.current_vectors() {
                let v = self.copy_vector(&format!("{plot}.{name}"))?;
                if let [x] = v.as_slice() {
                    out.insert(name.to_ascii_lowercase(), *x);
                }
            }
            Ok(out)
        });
        if !self.has_exited() {
            let cleaned = self.destroy_plots();
            if result.is_ok() {
                cleaned?;
            }
        }
        result
    }

    /// Removes and returns every captured line of ngspice output (at most
    /// the last [`LOG_CAP`]), oldest first.
    pub fn take_log(&mut self) -> Vec<String> {
        lock(&self.sh.log).lines.drain(..).collect()
    }

    /// The last `n` captured lines of ngspice output, oldest first.
    pub fn log_tail(&self, n: usize) -> Vec<String> {
        lock(&self.sh.log).tail(n)
    }

    /// The last status string ngspice reported (e.g. `tran: 100.0%`).
    pub fn last_status(&self) -> String {
        lock(&self.sh.last_status).clone()
    }

    /// Whether ngspice has exited; if so every further call fails with
    /// [`SimError::Exited`] (a new `Session` tries to restart it).
    pub fn has_exited(&self) -> bool {
        self.sh.exited.load(Ordering::SeqCst)
    }
}

impl Drop for Session {
    fn drop(&mut self) {
        if !self.has_exited() {
            let _ = self.clear();
        }
        IN_USE.store(false, Ordering::SeqCst);
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn error_lines_are_recognised() {
        for l in [
            "Error: unknown subckt: xdut.x0 y a",
            "Undefined parameter [wnope]",
            "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node \"y\"",
            "tran simulation(s) aborted",
            "foo: no such command available in ngspice",
            "Command 'reset' is ignored.",
            "    Please check your input netlist.",
        ] {
            assert!(is_error_line(l), "{l}");
        }
        for l in [
            "Warning: there is no circuit loaded.",
            "Note: No compatibility mode selected!",
            "n_failed                                   1.8",
            "xerror#branch                 1.9914e-06          1.93926e-06 *",
            "No. of Data Rows : 3020",
            "",
        ] {
            assert!(!is_error_line(l), "{l}");
        }
    }

    #[test]
    fn log_keeps_the_newest_lines_and_sequence_numbers() {
        let mut log = Log::default();
        for i in 0..(LOG_CAP + 5) {
            log.push(format!("{i}"));
        }
        assert_eq!(log.lines.len(), LOG_CAP);
        assert_eq!(
            log.since(log.total - 2),
            vec![format!("{}", LOG_CAP + 3), format!("{}", LOG_CAP + 4)]
        );
        assert_eq!(log.since(0).len(), LOG_CAP);
        assert_eq!(log.tail(1), vec![format!("{}", LOG_CAP + 4)]);
    }

    #[test]
    fn numbers_round_trip_as_text() {
        for x in [5e-15, -0.064, 1.8, 0.0, 1e-12, 3e-9] {
            assert_eq!(num(x).parse::<f64>().unwrap(), x);
        }
    }
}
