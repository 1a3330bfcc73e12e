// libngspice session

use super::ffi;

use anyhow::{Context, Result, anyhow, bail};
use std::ffi::{CStr, CString};
use std::os::raw::{c_char, c_int, c_void};
use std::sync::atomic::{AtomicBool, Ordering};
use std::sync::{Mutex, OnceLock};
use std::time::Duration;

/// ngspice's words for a transient that gave up on its time step
const STEP_TOO_SMALL: &str = "Timestep too small";

/// Share of the largest step that a transient is run with again after its step became too small
const RETRY_STEP: f64 = 0.97;

/// Consumer of accepted time points; returns true to halt the analysis
pub trait Probe: std::any::Any + Send {
    fn names(&self) -> Vec<String>;
    fn point(&mut self, values: &[f64]) -> bool;
}

struct Shared {
    output: Vec<String>,
    exit: Option<String>,
    exited: bool,
    quit: bool,
    probe: Option<Box<dyn Probe>>,
    probe_index: Option<Vec<usize>>,
    probe_error: Option<String>,
}

static SHARED: Mutex<Shared> = Mutex::new(Shared {
    output: Vec::new(),
    exit: None,
    exited: false,
    quit: false,
    probe: None,
    probe_index: None,
    probe_error: None,
});
static HALT: AtomicBool = AtomicBool::new(false);
static BG_ENDED: AtomicBool = AtomicBool::new(true);
static STARTED: OnceLock<Result<(), String>> = OnceLock::new();

fn shared() -> std::sync::MutexGuard<'static, Shared> {
    SHARED.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
}

unsafe extern "C" fn send_char(text: *mut c_char, _id: c_int, _user: *mut c_void) -> c_int {
    if !text.is_null() {
        let line = unsafe { CStr::from_ptr(text) }.to_string_lossy().into_owned();
        shared().output.push(line);
    }
    0
}

unsafe extern "C" fn send_stat(_text: *mut c_char, _id: c_int, _user: *mut c_void) -> c_int {
    0
}

unsafe extern "C" fn controlled_exit(
    status: c_int,
    _unload: bool,
    on_quit: bool,
    _id: c_int,
    _user: *mut c_void,
) -> c_int {
    let why = if on_quit { "quit" } else { "error" };
    let mut state = shared();
    state.exit = Some(format!("ngspice asked to exit ({why}, status {status})"));
    state.exited = true;
    state.quit |= on_quit;
    0
}

unsafe extern "C" fn send_data(
    all: *mut ffi::VecValuesAll,
    _count: c_int,
    _id: c_int,
    _user: *mut c_void,
) -> c_int {
    let mut guard = shared();
    let state = &mut *guard;
    let Some(probe) = state.probe.as_mut() else {
        return 0;
    };
    if all.is_null() {
        return 0;
    }
    let all = unsafe { &*all };
    let vectors: Vec<&ffi::VecValues> = (0..all.veccount as usize)
        .map(|i| unsafe { &**all.vecsa.add(i) })
        .collect();

    // Resolve the probe's vectors on the first point
    if state.probe_index.is_none() {
        let names: Vec<String> = vectors
            .iter()
            .map(|v| unsafe { CStr::from_ptr(v.name) }.to_string_lossy().to_lowercase())
            .collect();
        let mut index = Vec::new();
        for wanted in probe.names() {
            let wanted = wanted.to_lowercase();
            let bare = wanted
                .strip_prefix("v(")
                .and_then(|s| s.strip_suffix(')'))
                .unwrap_or(&wanted)
                .to_string();
            match names.iter().position(|n| *n == wanted || *n == bare) {
                Some(i) => index.push(i),
                None => {
                    state.probe_error =
                        Some(format!("vector {wanted} is not in the plot ({})", names.join(", ")));
                    HALT.store(true, Ordering::SeqCst);
                    return 0;
                }
            }
        }
        state.probe_index = Some(index);
    }
    let index = state.probe_index.as_ref().unwrap();
    let values: Vec<f64> = index.iter().map(|&i| vectors[i].creal).collect();
    if probe.point(&values) {
        HALT.store(true, Ordering::SeqCst);
    }
    0
}

unsafe extern "C" fn send_init_data(_all: *mut ffi::VecInfoAll, _id: c_int, _user: *mut c_void) -> c_int {
    0
}

// ngspice passes true here when its background thread has ended
unsafe extern "C" fn bg_running(not_running: bool, _id: c_int, _user: *mut c_void) -> c_int {
    if not_running {
        BG_ENDED.store(true, Ordering::SeqCst);
    }
    0
}

/// Handle on the process's single ngspice instance
pub struct Session {
    _private: (),
}

impl Session {
    /// Initialise libngspice once for this process
    pub fn start() -> Result<Session> {
        let started = STARTED.get_or_init(|| {
            let code = unsafe {
                ffi::ngSpice_Init(
                    Some(send_char),
                    Some(send_stat),
                    Some(controlled_exit),
                    Some(send_data),
                    Some(send_init_data),
                    Some(bg_running),
                    std::ptr::null_mut(),
                )
            };
            if code != 0 {
                return Err(format!("ngSpice_Init returned {code}"));
            }
            Ok(())
        });
        if let Err(message) = started {
            bail!("libngspice did not start: {message}");
        }
        let session = Session { _private: () };
        session.command("set num_threads=1")?;
        Ok(session)
    }

    /// True once ngspice has asked to exit in this process, for any reason
    pub fn exited(&self) -> bool {
        shared().exited
    }

    /// Send one command and fail on any error line it prints
    pub fn command(&self, command: &str) -> Result<Vec<String>> {
        let lines = self.send(command)?;
        check_lines(&lines).with_context(|| format!("ngspice command `{command}`"))?;
        Ok(lines)
    }

    /// Send one command and fail only when ngspice asked to exit during it or refused it
    fn send(&self, command: &str) -> Result<Vec<String>> {
        begin(&format!("command `{command}`"))?;
        let text = CString::new(command)?;
        let code = unsafe { ffi::ngSpice_Command(text.as_ptr() as *mut c_char) };
        let lines = take_output();
        charge_exit(&format!("command `{command}`"), &lines)?;
        if code != 0 {
            bail!("ngspice command `{command}` returned {code}: {}", lines.join(" | "));
        }
        Ok(lines)
    }

    /// Load a circuit from deck text, replacing any loaded one
    pub fn load(&self, deck: &str) -> Result<()> {
        // Clear the old circuit. An empty session complains here, so only an exit fails the load
        self.send("remcirc")?;
        self.send("destroy all")?;

        let lines: Vec<CString> = deck
            .lines()
            .map(|l| CString::new(l).map_err(|e| anyhow!("deck line with NUL: {e}")))
            .collect::<Result<_>>()?;
        let mut pointers: Vec<*mut c_char> = lines.iter().map(|l| l.as_ptr() as *mut c_char).collect();
        pointers.push(std::ptr::null_mut());
        begin("loading the deck")?;
        let code = unsafe { ffi::ngSpice_Circ(pointers.as_mut_ptr()) };
        let output = take_output();
        charge_exit("loading the deck", &output)?;
        check_lines(&output).context("ngspice could not load the deck")?;
        if code != 0 {
            bail!("ngSpice_Circ returned {code}: {}", output.join(" | "));
        }
        Ok(())
    }

    /// Run an analysis in the foreground
    pub fn run(&self, analysis: &str) -> Result<Vec<String>> {
        self.command(analysis)
    }

    /// Run a transient to `stop` with `step` as its print and largest step, in seconds
    pub fn transient(&self, step: f64, stop: f64) -> Result<()> {
        retried(step, |step| self.run(&tran(step, stop)).map(|_| ()))
    }

    /// Run a transient as `transient` does, halted once the probe has what it needs
    pub fn transient_until<P: Probe + Clone>(&self, step: f64, stop: f64, probe: P) -> Result<P> {
        retried(step, |step| self.run_probed(&tran(step, stop), probe.clone()))
    }

    /// Run an analysis in ngspice's thread, feeding each accepted point to the probe
    pub fn run_probed<P: Probe>(&self, analysis: &str, probe: P) -> Result<P> {
        begin(&format!("analysis `{analysis}`"))?;
        {
            let mut state = shared();
            state.probe = Some(Box::new(probe));
            state.probe_index = None;
            state.probe_error = None;
        }
        HALT.store(false, Ordering::SeqCst);
        BG_ENDED.store(false, Ordering::SeqCst);
        let text = CString::new(format!("bg_{analysis}"))?;
        let code = unsafe { ffi::ngSpice_Command(text.as_ptr() as *mut c_char) };
        if code != 0 {
            BG_ENDED.store(true, Ordering::SeqCst);
            shared().probe = None;
            let lines = take_output();
            charge_exit(&format!("`bg_{analysis}`"), &lines)?;
            bail!("ngspice refused `bg_{analysis}` (code {code}): {}", lines.join(" | "));
        }

        // Wait for the thread's end, halting it once the probe has what it needs
        let mut halted = false;
        while !BG_ENDED.load(Ordering::SeqCst) {
            if HALT.load(Ordering::SeqCst) && !halted {
                let halt = CString::new("bg_halt")?;
                unsafe { ffi::ngSpice_Command(halt.as_ptr() as *mut c_char) };
                halted = true;
            }
            std::thread::sleep(Duration::from_millis(1));
        }
        while unsafe { ffi::ngSpice_running() } {
            std::thread::sleep(Duration::from_millis(1));
        }

        // Join the ended thread before looking for an exit. In ngspice's sources the thread
        // reports its end before it calls the exit callback, and the request would otherwise
        // land on the next command.
        if !halted {
            let join = CString::new("bg_halt")?;
            unsafe { ffi::ngSpice_Command(join.as_ptr() as *mut c_char) };
        }

        let lines = take_output();
        let (probe, probe_error) = {
            let mut state = shared();
            (state.probe.take(), state.probe_error.take())
        };
        charge_exit(&format!("analysis `{analysis}`"), &lines)?;
        if let Some(message) = probe_error {
            bail!("{message}");
        }
        check_lines(&lines).with_context(|| format!("ngspice analysis `{analysis}`"))?;
        let probe: Box<dyn std::any::Any + Send> = probe.ok_or_else(|| anyhow!("probe lost during `{analysis}`"))?;
        probe.downcast::<P>().map(|p| *p).map_err(|_| anyhow!("probe of another type after `{analysis}`"))
    }

    /// Copy a real vector of the current plot
    pub fn vector(&self, name: &str) -> Result<Vec<f64>> {
        begin(&format!("reading vector {name}"))?;
        let text = CString::new(name)?;
        let info = unsafe { ffi::ngGet_Vec_Info(text.as_ptr() as *mut c_char) };
        take_output();
        if info.is_null() {
            bail!("ngspice has no vector {name}");
        }
        let info = unsafe { &*info };
        if info.v_realdata.is_null() || info.v_length <= 0 {
            bail!("vector {name} holds no real data");
        }
        let data = unsafe { std::slice::from_raw_parts(info.v_realdata, info.v_length as usize) };
        Ok(data.to_vec())
    }

    /// ngspice's own version line
    pub fn version(&self) -> Result<String> {
        let lines = self.command("version -s")?;
        lines
            .iter()
            .map(|l| strip_stream(l).trim())
            .find(|l| l.to_lowercase().contains("ngspice"))
            .map(|l| l.trim_start_matches('*').trim().to_string())
            .ok_or_else(|| anyhow!("no version line from ngspice: {}", lines.join(" | ")))
    }
}

fn tran(step: f64, stop: f64) -> String {
    format!("tran {step:e} {stop:e} 0 {step:e}")
}

/// Run a transient once more with a 3 % shorter step when ngspice gave up on its time step. ngspice 45 can land
/// within a few yoctoseconds of a breakpoint or of the stop time when the steps before it line up, and then reports
/// a time step too small there; a shorter step lines up elsewhere.
fn retried<T>(step: f64, mut run: impl FnMut(f64) -> Result<T>) -> Result<T> {
    match run(step) {
        Err(error) if format!("{error:#}").contains(STEP_TOO_SMALL) => {
            run(RETRY_STEP * step).context("the transient run again with a 3 % shorter step")
        }
        outcome => outcome,
    }
}

fn take_output() -> Vec<String> {
    std::mem::take(&mut shared().output)
}

/// Drop lines left from before a call, and refuse to start past an exit that no call has taken
fn begin(call: &str) -> Result<()> {
    let mut state = shared();
    state.output.clear();

    // ngspice frees its data on quit, and a deck loaded after one corrupted the heap with
    // ngspice 45, so this process runs nothing more
    if state.quit {
        bail!("ngspice quit earlier in this process, so {call} is refused");
    }
    if let Some(exit) = state.exit.take() {
        bail!("{exit} outside any call, found before {call}");
    }
    Ok(())
}

/// Fail with ngspice's exit request if one came during the call that printed these lines
fn charge_exit(call: &str, lines: &[String]) -> Result<()> {
    let Some(exit) = shared().exit.take() else {
        return Ok(());
    };
    match summary(lines) {
        Some(errors) => bail!("{exit} during {call}: {errors}"),
        None => bail!("{exit} during {call}"),
    }
}

fn strip_stream(line: &str) -> &str {
    line.strip_prefix("stdout ")
        .or_else(|| line.strip_prefix("stderr "))
        .unwrap_or(line)
}

/// True for a line that reports a failed parse, analysis or measurement
pub fn is_error_line(line: &str) -> bool {
    let text = strip_stream(line);
    let lower = text.to_lowercase();
    lower.contains("error")
        || lower.contains("aborted")
        || lower.contains("timestep too small")
        || lower.contains("singular matrix")
        || lower.contains("unknown subckt")
        || lower.contains("could not find")
        || lower.contains("no such vector")
        || lower.contains("failed")
}

/// The error lines among ngspice's output, shortened
fn summary(lines: &[String]) -> Option<String> {
    let errors: Vec<String> = lines
        .iter()
        .filter(|l| is_error_line(l))
        .map(|l| strip_stream(l).chars().take(240).collect())
        .collect();
    if errors.is_empty() {
        return None;
    }

    // Keep the message short: a model error can echo a whole parameter line
    let mut shown = errors[..errors.len().min(6)].join(" | ");
    if errors.len() > 6 {
        shown.push_str(&format!(" | and {} more", errors.len() - 6));
    }
    Some(shown)
}

fn check_lines(lines: &[String]) -> Result<()> {
    match summary(lines) {
        Some(shown) => bail!("ngspice reported: {shown}"),
        None => Ok(()),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn error_lines_are_recognised() {
        assert!(is_error_line("stderr Error: unknown subckt: x1 a b foo"));
        assert!(is_error_line("stderr doAnalyses: TRAN:  Timestep too small; time = 1e-9"));
        assert!(is_error_line("stdout meas t1 failed!"));
        assert!(!is_error_line("stdout Circuit: * ring"));
        assert!(!is_error_line("stderr Warning: vdd has no dc value"));
    }

    #[test]
    fn an_exit_is_charged_once() {
        eprintln!("session: an exit request with and without error lines, and one left between calls");
        let lines = vec!["stderr Error: No callback supplied for source v1".to_string(), "stdout Circuit: * t".into()];
        shared().exit = Some("ngspice asked to exit (error, status 1)".into());
        let error = charge_exit("analysis `tran 1e-11 1e-9`", &lines).unwrap_err().to_string();
        assert_eq!(
            error,
            "ngspice asked to exit (error, status 1) during analysis `tran 1e-11 1e-9`: \
             Error: No callback supplied for source v1"
        );
        assert!(charge_exit("command `op`", &lines).is_ok());

        shared().exit = Some("ngspice asked to exit (error, status 1)".into());
        assert!(charge_exit("command `op`", &[]).unwrap_err().to_string().ends_with("during command `op`"));

        shared().exit = Some("ngspice asked to exit (error, status 1)".into());
        let error = begin("command `op`").unwrap_err().to_string();
        assert!(error.contains("outside any call, found before command `op`"), "{error}");
        assert!(begin("command `op`").is_ok());
    }
}
