// ------------------------------------------------------------------------------
// process.rs   ngspice runs in a process group of their own
// ------------------------------------------------------------------------------

use std::ffi::{CString, OsStr, OsString};
use std::fs::File;
use std::io;
use std::os::fd::{AsRawFd, FromRawFd, OwnedFd, RawFd};
use std::os::unix::ffi::OsStrExt;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicU64, Ordering};
use std::time::{Duration, Instant};

// ------------------------------------------------------------------------------
// Settings
// ------------------------------------------------------------------------------

// A run that writes no byte for this long is stopped. ngspice writes its
// progress a few times a second, and its longest silence in the library's
// runs is the model loading, under 10 s.
pub const SILENCE: Duration = Duration::from_secs(180);

// The guard of the tool's runs, which a command line may set
static SILENCE_SECONDS: AtomicU64 = AtomicU64::new(SILENCE.as_secs());

pub fn silence() -> Duration {
    Duration::from_secs(SILENCE_SECONDS.load(Ordering::SeqCst))
}

// Whole seconds from a command line, at least one
pub fn set_silence(text: &str) -> Result<(), String> {
    let seconds = text.parse::<u64>().ok().filter(|seconds| *seconds > 0).ok_or_else(|| format!("--silence takes whole seconds above zero, not {text:?}"))?;
    SILENCE_SECONDS.store(seconds, Ordering::SeqCst);
    Ok(())
}

// How often the tool reads the log's size, and the supervisor its pipe
const WATCH: Duration = Duration::from_millis(100);
const POLL_MILLISECONDS: libc::c_int = 50;

// Messages on the report pipe: a tag and a number
const EXEC_FAILED: u8 = b'E';
const ENDED: u8 = b'S';
const STOPPED: u8 = b'K';
const MESSAGE: usize = 5;

// ------------------------------------------------------------------------------
// Launch and status
// ------------------------------------------------------------------------------

#[derive(Debug, Clone)]
pub struct Launch {
    // A name looked up on PATH, or a path
    pub program: String,
    pub arguments: Vec<OsString>,
    pub folder: PathBuf,
    // Standard output and error, both
    pub log: PathBuf,
    // Set on top of the tool's own environment
    pub environment: Vec<(OsString, OsString)>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Status {
    Code(i32),
    Signal(i32),
}

impl Status {
    pub fn success(self) -> bool {
        self == Status::Code(0)
    }

    fn from_raw(raw: libc::c_int) -> Status {
        if libc::WIFSIGNALED(raw) {
            Status::Signal(libc::WTERMSIG(raw))
        } else {
            Status::Code(libc::WEXITSTATUS(raw))
        }
    }
}

impl std::fmt::Display for Status {
    fn fmt(&self, out: &mut std::fmt::Formatter) -> std::fmt::Result {
        match self {
            Status::Code(code) => write!(out, "exit status: {code}"),
            Status::Signal(signal) => write!(out, "signal: {signal}"),
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Ending {
    Exited(Status),
    // Stopped after writing nothing for this long
    Silent(Duration),
}

// The program's path, from PATH where it holds no slash
pub fn find(program: &str, path: Option<&OsStr>) -> Option<PathBuf> {
    let executable = |candidate: &Path| {
        std::fs::metadata(candidate).is_ok_and(|data| data.is_file() && std::os::unix::fs::PermissionsExt::mode(&data.permissions()) & 0o111 != 0)
    };
    if program.contains('/') {
        let candidate = PathBuf::from(program);
        return executable(&candidate).then_some(candidate);
    }
    std::env::split_paths(path?).map(|folder| folder.join(program)).find(|candidate| executable(candidate))
}

// ------------------------------------------------------------------------------
// Group
// ------------------------------------------------------------------------------

// Everything the forked processes use, made before the fork, because a child
// of a threaded process may call no allocator.
struct Prepared {
    program: CString,
    arguments: Vec<CString>,
    environment: Vec<CString>,
    folder: CString,
    log: File,
    null: File,
}

fn c_text(bytes: &[u8]) -> io::Result<CString> {
    CString::new(bytes).map_err(|_| io::Error::new(io::ErrorKind::InvalidInput, "a NUL byte in an argument or the environment"))
}

impl Prepared {
    fn new(launch: &Launch) -> io::Result<Prepared> {
        let mut environment: Vec<(OsString, OsString)> = std::env::vars_os().filter(|(name, _)| !launch.environment.iter().any(|(own, _)| own == name)).collect();
        environment.extend(launch.environment.iter().cloned());
        let path = environment.iter().find(|(name, _)| name == "PATH").map(|(_, value)| value.as_os_str());
        let program = find(&launch.program, path).ok_or_else(|| io::Error::new(io::ErrorKind::NotFound, format!("{} is not found", launch.program)))?;
        let mut arguments = vec![c_text(launch.program.as_bytes())?];
        for argument in &launch.arguments {
            arguments.push(c_text(argument.as_bytes())?);
        }
        let environment = environment
            .iter()
            .map(|(name, value)| c_text(&[name.as_bytes(), b"=", value.as_bytes()].concat()))
            .collect::<io::Result<Vec<_>>>()?;
        let log = File::create(&launch.log).map_err(|error| io::Error::new(error.kind(), format!("{}: {error}", launch.log.display())))?;
        Ok(Prepared {
            program: c_text(program.as_os_str().as_bytes())?,
            arguments,
            environment,
            folder: c_text(launch.folder.as_os_str().as_bytes())?,
            log,
            null: File::open("/dev/null")?,
        })
    }
}

fn pipe() -> io::Result<(OwnedFd, OwnedFd)> {
    let mut ends = [0 as RawFd; 2];
    if unsafe { libc::pipe2(ends.as_mut_ptr(), libc::O_CLOEXEC) } != 0 {
        return Err(io::Error::last_os_error());
    }
    Ok(unsafe { (OwnedFd::from_raw_fd(ends[0]), OwnedFd::from_raw_fd(ends[1])) })
}

// A run of the program in a process group of its own, under a supervisor.
// The supervisor is a forked child of the tool that ends the whole group
// when the tool closes its pipe or dies in any way, SIGKILL included, and
// ends what is left of the group once the program has exited. The program
// also holds a parent-death signal against the supervisor.
pub struct Group {
    supervisor: libc::pid_t,
    control: Option<OwnedFd>,
    report: OwnedFd,
    ended: Option<Status>,
}

impl Group {
    pub fn start(launch: &Launch) -> io::Result<Group> {
        let prepared = Prepared::new(launch)?;
        let arguments: Vec<*const libc::c_char> = prepared.arguments.iter().map(|text| text.as_ptr()).chain([std::ptr::null()]).collect();
        let environment: Vec<*const libc::c_char> = prepared.environment.iter().map(|text| text.as_ptr()).chain([std::ptr::null()]).collect();
        let (control_read, control_write) = pipe()?;
        let (report_read, report_write) = pipe()?;
        let ends = Ends {
            control: control_read.as_raw_fd(),
            report: report_write.as_raw_fd(),
            log: prepared.log.as_raw_fd(),
            null: prepared.null.as_raw_fd(),
        };
        let program = prepared.program.as_ptr();
        let folder = prepared.folder.as_ptr();
        let supervisor = unsafe { libc::fork() };
        if supervisor < 0 {
            return Err(io::Error::last_os_error());
        }
        if supervisor == 0 {
            unsafe { supervise(&ends, [control_write.as_raw_fd(), report_read.as_raw_fd()], program, arguments.as_ptr(), environment.as_ptr(), folder) }
        }
        drop((control_read, report_write));
        Ok(Group { supervisor, control: Some(control_write), report: report_read, ended: None })
    }

    // The program's status once the supervisor has ended
    fn finish(&mut self, raw: libc::c_int) -> io::Result<Status> {
        if !(libc::WIFEXITED(raw) && libc::WEXITSTATUS(raw) == 0) {
            return Err(io::Error::other(format!("the run's supervisor ended with {}", Status::from_raw(raw))));
        }
        let mut bytes = Vec::new();
        io::Read::read_to_end(&mut File::from(self.report.try_clone()?), &mut bytes)?;
        let mut status = None;
        for message in bytes.chunks(MESSAGE) {
            let [tag, number @ ..] = message else { continue };
            let number = i32::from_ne_bytes(number.try_into().map_err(|_| io::Error::other("a cut message from the run's supervisor"))?);
            match *tag {
                EXEC_FAILED => return Err(io::Error::from_raw_os_error(number)),
                ENDED | STOPPED => status = Some(Status::from_raw(number)),
                _ => return Err(io::Error::other("a garbled message from the run's supervisor")),
            }
        }
        let status = status.ok_or_else(|| io::Error::other("the run's supervisor reported no status"))?;
        self.ended = Some(status);
        Ok(status)
    }

    fn wait(&mut self, flags: libc::c_int) -> io::Result<Option<Status>> {
        if let Some(status) = self.ended {
            return Ok(Some(status));
        }
        let mut raw = 0;
        loop {
            let found = unsafe { libc::waitpid(self.supervisor, &mut raw, flags) };
            if found == self.supervisor {
                return self.finish(raw).map(Some);
            }
            if found == 0 {
                return Ok(None);
            }
            let error = io::Error::last_os_error();
            if error.kind() != io::ErrorKind::Interrupted {
                return Err(error);
            }
        }
    }

    pub fn try_wait(&mut self) -> io::Result<Option<Status>> {
        self.wait(libc::WNOHANG)
    }

    // Ends the whole group and waits for the supervisor
    pub fn stop(&mut self) -> io::Result<Status> {
        self.control = None;
        self.wait(0)?.ok_or_else(|| io::Error::other("the run's supervisor did not end"))
    }
}

impl Drop for Group {
    fn drop(&mut self) {
        if self.ended.is_none() {
            // Already on an error path or unwinding, so a failed stop adds nothing
            let _ = self.stop();
        }
    }
}

// ------------------------------------------------------------------------------
// Forked side
// ------------------------------------------------------------------------------

// Descriptors that the supervisor keeps
struct Ends {
    control: RawFd,
    report: RawFd,
    log: RawFd,
    null: RawFd,
}

unsafe fn tell(report: RawFd, tag: u8, number: i32) {
    let mut message = [0u8; MESSAGE];
    message[0] = tag;
    message[1..].copy_from_slice(&number.to_ne_bytes());
    libc::write(report, message.as_ptr().cast(), MESSAGE);
}

fn errno() -> i32 {
    io::Error::last_os_error().raw_os_error().unwrap_or(0)
}

// Closes every descriptor from 3 up but the kept ones, so that no other
// run's pipe is held open here.
unsafe fn close_others(kept: &mut [RawFd; 4]) {
    kept.sort_unstable();
    let mut first: libc::c_uint = 3;
    for fd in kept.iter().map(|fd| *fd as libc::c_uint) {
        if fd > first {
            close_range(first, fd - 1);
        }
        first = first.max(fd + 1);
    }
    close_range(first, libc::c_uint::MAX);
}

unsafe fn close_range(first: libc::c_uint, last: libc::c_uint) {
    if libc::syscall(libc::SYS_close_range, first, last, 0) == 0 {
        return;
    }
    let mut limit = libc::rlimit { rlim_cur: 0, rlim_max: 0 };
    let top = if libc::getrlimit(libc::RLIMIT_NOFILE, &mut limit) == 0 { limit.rlim_cur.min(1 << 20) as libc::c_uint } else { 1 << 16 };
    for fd in first..=last.min(top) {
        libc::close(fd as libc::c_int);
    }
}

unsafe fn default_signals() {
    for signal in [libc::SIGINT, libc::SIGTERM, libc::SIGHUP, libc::SIGPIPE] {
        libc::signal(signal, libc::SIG_DFL);
    }
    let mut set: libc::sigset_t = std::mem::zeroed();
    libc::sigemptyset(&mut set);
    libc::sigprocmask(libc::SIG_SETMASK, &set, std::ptr::null_mut());
}

// The supervisor ignores the signals that end the tool, so that it outlives
// the tool long enough to end the group, and ends on its pipe alone.
unsafe fn supervise(
    ends: &Ends,
    others: [RawFd; 2],
    program: *const libc::c_char,
    arguments: *const *const libc::c_char,
    environment: *const *const libc::c_char,
    folder: *const libc::c_char,
) -> ! {
    for fd in others {
        libc::close(fd);
    }
    close_others(&mut [ends.control, ends.report, ends.log, ends.null]);
    for fd in 0..3 {
        libc::dup2(ends.null, fd);
    }
    for signal in [libc::SIGINT, libc::SIGTERM, libc::SIGHUP] {
        libc::signal(signal, libc::SIG_IGN);
    }
    let supervisor = libc::getpid();
    let child = libc::fork();
    if child < 0 {
        tell(ends.report, EXEC_FAILED, errno());
        libc::_exit(0);
    }
    if child == 0 {
        start_program(ends, supervisor, program, arguments, environment, folder);
    }
    libc::setpgid(child, child);
    libc::close(ends.log);
    libc::close(ends.null);

    loop {
        let mut watch = libc::pollfd { fd: ends.control, events: libc::POLLIN, revents: 0 };
        let stopped = libc::poll(&mut watch, 1, POLL_MILLISECONDS) > 0 && watch.revents != 0;

        // The exited program stays a zombie until reaped, so its group id
        // cannot be taken by another process before the group is ended.
        let mut info: libc::siginfo_t = std::mem::zeroed();
        let exited = libc::waitid(libc::P_PID, child as libc::id_t, &mut info, libc::WEXITED | libc::WNOHANG | libc::WNOWAIT) == 0 && info.si_pid() == child;
        if stopped || exited {
            libc::kill(-child, libc::SIGKILL);
            let mut raw = 0;
            while libc::waitpid(child, &mut raw, 0) < 0 && errno() == libc::EINTR {}
            tell(ends.report, if exited { ENDED } else { STOPPED }, raw);
            libc::_exit(0);
        }
    }
}

unsafe fn start_program(
    ends: &Ends,
    supervisor: libc::pid_t,
    program: *const libc::c_char,
    arguments: *const *const libc::c_char,
    environment: *const *const libc::c_char,
    folder: *const libc::c_char,
) -> ! {
    libc::setpgid(0, 0);
    libc::prctl(libc::PR_SET_PDEATHSIG, libc::SIGKILL);
    if libc::getppid() != supervisor {
        libc::_exit(127);
    }
    default_signals();
    libc::close(ends.control);
    if libc::dup2(ends.null, 0) < 0 || libc::dup2(ends.log, 1) < 0 || libc::dup2(ends.log, 2) < 0 || libc::chdir(folder) != 0 {
        tell(ends.report, EXEC_FAILED, errno());
        libc::_exit(127);
    }
    libc::execve(program, arguments, environment);
    tell(ends.report, EXEC_FAILED, errno());
    libc::_exit(127)
}

// ------------------------------------------------------------------------------
// Run under the guard
// ------------------------------------------------------------------------------

// Runs the program to its end. A run that writes no byte to its log for
// the silence is stopped; no other limit of seconds applies.
pub fn run(launch: &Launch, silence: Duration) -> io::Result<Ending> {
    let mut group = Group::start(launch)?;
    let mut size = 0;
    let mut heard = Instant::now();
    loop {
        if let Some(status) = group.try_wait()? {
            return Ok(Ending::Exited(status));
        }
        let now = std::fs::metadata(&launch.log).map_err(|error| io::Error::new(error.kind(), format!("{}: {error}", launch.log.display())))?.len();
        if now != size {
            size = now;
            heard = Instant::now();
        } else if heard.elapsed() > silence {
            group.stop()?;
            return Ok(Ending::Silent(silence));
        }
        std::thread::sleep(WATCH);
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn folder(test: &str) -> PathBuf {
        let folder = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../build/study-tests/process").join(test);
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        folder.canonicalize().unwrap()
    }

    fn shell(test: &str, script: &str) -> Launch {
        let folder = folder(test);
        Launch { program: "sh".into(), arguments: vec!["-c".into(), script.into()], log: folder.join("run.log"), folder, environment: Vec::new() }
    }

    // Running and not a zombie
    pub fn alive(pid: i32) -> bool {
        std::fs::read_to_string(format!("/proc/{pid}/stat"))
            .ok()
            .and_then(|stat| stat.rsplit_once(')').map(|(_, rest)| rest.split_whitespace().next() != Some("Z")))
            .unwrap_or(false)
    }

    fn pids(folder: &Path) -> Vec<i32> {
        let file = folder.join("group.pids");
        let started = Instant::now();
        while started.elapsed() < Duration::from_secs(10) {
            if let Ok(text) = std::fs::read_to_string(&file) {
                let pids: Vec<i32> = text.split_whitespace().filter_map(|word| word.parse().ok()).collect();
                if pids.len() == 2 {
                    return pids;
                }
            }
            std::thread::sleep(Duration::from_millis(50));
        }
        panic!("{} was not written", file.display());
    }

    fn gone(pids: &[i32]) -> bool {
        let started = Instant::now();
        while started.elapsed() < Duration::from_secs(5) {
            if pids.iter().all(|pid| !alive(*pid)) {
                return true;
            }
            std::thread::sleep(Duration::from_millis(50));
        }
        false
    }

    const WRAPPER: &str = "sleep 600 & echo \"$$ $!\" > group.pids; wait";

    #[test]
    fn a_run_ends_with_its_status_in_its_folder() {
        let launch = shell("status", "pwd; echo out; echo err >&2; exit 3");
        assert_eq!(run(&launch, Duration::from_secs(5)).unwrap(), Ending::Exited(Status::Code(3)));
        let log = std::fs::read_to_string(&launch.log).unwrap();
        assert_eq!(log, format!("{}\nout\nerr\n", launch.folder.display()));
        let killed = shell("killed", "kill -9 $$");
        assert_eq!(run(&killed, Duration::from_secs(5)).unwrap(), Ending::Exited(Status::Signal(9)));
    }

    #[test]
    fn the_environment_is_added_to() {
        let mut launch = shell("environment", "echo \"$ASTERPAD_TEST $HOME\"");
        launch.environment.push(("ASTERPAD_TEST".into(), "set".into()));
        assert!(run(&launch, Duration::from_secs(5)).unwrap() == Ending::Exited(Status::Code(0)));
        let log = std::fs::read_to_string(&launch.log).unwrap();
        assert_eq!(log.trim(), format!("set {}", std::env::var("HOME").unwrap_or_default()).trim());
    }

    #[test]
    fn a_silent_run_is_stopped_with_its_group() {
        let launch = shell("silent", WRAPPER);
        let started = Instant::now();
        assert_eq!(run(&launch, Duration::from_secs(1)).unwrap(), Ending::Silent(Duration::from_secs(1)));
        assert!(started.elapsed() < Duration::from_secs(5));
        assert!(gone(&pids(&launch.folder)), "the group outlived its stop");
    }

    #[test]
    fn progress_without_line_ends_keeps_a_run_going() {
        let launch = shell("progress", "i=0; while [ $i -lt 15 ]; do printf 'Reference value : %d\\r' $i; sleep 0.2; i=$((i+1)); done; echo done");
        assert_eq!(run(&launch, Duration::from_secs(1)).unwrap(), Ending::Exited(Status::Code(0)));
    }

    #[test]
    fn a_dropped_group_is_ended() {
        let launch = shell("dropped", WRAPPER);
        let group = Group::start(&launch).unwrap();
        let pids = pids(&launch.folder);
        assert!(pids.iter().all(|pid| alive(*pid)));
        drop(group);
        assert!(gone(&pids), "the group outlived the drop");
    }

    #[test]
    fn what_the_program_leaves_behind_is_ended_with_it() {
        let launch = shell("leaves", "sleep 600 & echo \"$$ $!\" > group.pids; exit 0");
        assert_eq!(run(&launch, Duration::from_secs(5)).unwrap(), Ending::Exited(Status::Code(0)));
        assert!(gone(&pids(&launch.folder)));
    }

    #[test]
    fn a_missing_program_or_folder_fails() {
        let mut launch = shell("missing", "exit 0");
        launch.program = "asterpad-no-such-program".into();
        assert_eq!(Group::start(&launch).err().unwrap().kind(), io::ErrorKind::NotFound);
        let mut absent = shell("absent", "exit 0");
        absent.folder = absent.folder.join("no-such-folder");
        let error = run(&absent, Duration::from_secs(5)).unwrap_err();
        assert_eq!(error.kind(), io::ErrorKind::NotFound, "{error}");
        assert!(find("sh", Some(OsStr::new("/nonexistent"))).is_none());
        assert!(find("sh", std::env::var_os("PATH").as_deref()).is_some());
    }

    #[test]
    fn the_silence_takes_whole_seconds_above_zero() {
        for text in ["0", "0.5", "-1", "", "x"] {
            assert!(set_silence(text).unwrap_err().contains("--silence"), "{text:?}");
        }
        assert_eq!(silence(), SILENCE);
        set_silence("7").unwrap();
        assert_eq!(silence(), Duration::from_secs(7));
        set_silence(&SILENCE.as_secs().to_string()).unwrap();
    }

    #[test]
    fn a_lost_log_stops_the_run() {
        let launch = shell("lost", "sleep 1; rm -f run.log; sleep 600");
        let error = run(&launch, Duration::from_secs(30)).unwrap_err();
        assert!(error.to_string().contains("run.log"), "{error}");
    }
}
