// ------------------------------------------------------------------------------
// lock.rs   one run at a time in a run folder
// ------------------------------------------------------------------------------

use std::fs::{File, OpenOptions, TryLockError};
use std::io::{Read, Write};
use std::path::{Path, PathBuf};

pub const LOCK_FILE: &str = "run.lock";

// The kernel drops the lock when the process ends, however it ends, so a
// crashed run leaves no stale lock behind.
#[derive(Debug)]
pub struct FolderLock {
    folder: PathBuf,
    _file: File,
}

impl FolderLock {
    pub fn folder(&self) -> &Path {
        &self.folder
    }
}

// The lock file is never removed. A run that unlinked it on its way out could
// let a third run lock a fresh file while a second still holds the old one.
pub fn lock_folder(folder: &Path) -> Result<FolderLock, String> {
    let place = folder.display();
    std::fs::create_dir_all(folder).map_err(|error| format!("run folder {place} cannot be made ({error})"))?;
    let path = folder.join(LOCK_FILE);
    let cannot = |error: std::io::Error| format!("run folder {place} cannot be locked ({}: {error})", path.display());
    let mut file = OpenOptions::new().read(true).write(true).create(true).truncate(false).open(&path).map_err(cannot)?;

    match file.try_lock() {
        Ok(()) => {}
        Err(TryLockError::WouldBlock) => return Err(format!("run folder {place} is in use by another run{}", holder(&mut file))),
        Err(TryLockError::Error(error)) => return Err(cannot(error)),
    }

    // Holder's process id
    file.set_len(0).map_err(cannot)?;
    writeln!(file, "{}", std::process::id()).map_err(cannot)?;
    Ok(FolderLock { folder: folder.to_path_buf(), _file: file })
}

// The holder may not have written its id yet, so an empty file names none.
fn holder(file: &mut File) -> String {
    let mut text = String::new();
    match file.read_to_string(&mut text).ok().and_then(|_| text.trim().parse::<u32>().ok()) {
        Some(id) => format!(" (process {id})"),
        None => String::new(),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn folder(test: &str) -> PathBuf {
        let folder = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../build/study-tests/lock").join(test);
        if folder.exists() {
            std::fs::remove_dir_all(&folder).unwrap();
        }
        folder
    }

    #[test]
    fn second_lock_of_a_folder_fails_naming_it() {
        let folder = folder("second");
        let first = lock_folder(&folder).unwrap();
        assert_eq!(first.folder(), folder);
        let message = lock_folder(&folder).unwrap_err();
        assert!(message.contains(&format!("run folder {} is in use by another run", folder.display())), "{message}");
        assert!(message.contains(&format!("(process {})", std::process::id())), "{message}");
    }

    #[test]
    fn lock_is_taken_again_after_the_first_is_dropped() {
        let folder = folder("again");
        let first = lock_folder(&folder).unwrap();
        drop(first);
        let second = lock_folder(&folder).unwrap();
        assert!(lock_folder(&folder).is_err());
        drop(second);
        assert!(lock_folder(&folder).is_ok());
    }

    #[test]
    fn other_folders_are_not_held() {
        let (left, right) = (folder("left"), folder("right"));
        let _held = lock_folder(&left).unwrap();
        assert!(lock_folder(&right).is_ok());
    }

    #[test]
    fn folder_that_cannot_be_made_fails_naming_it() {
        let base = folder("under_file");
        std::fs::create_dir_all(&base).unwrap();
        let plain = base.join("plain");
        std::fs::write(&plain, "a file where a folder should be").unwrap();
        let inner = plain.join("work");
        let message = lock_folder(&inner).unwrap_err();
        assert!(message.contains(&format!("run folder {} cannot be made", inner.display())), "{message}");
        assert!(!inner.exists());
    }

    #[test]
    fn garbled_lock_file_still_locks() {
        let folder = folder("garbled");
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::write(folder.join(LOCK_FILE), "not a process\n").unwrap();
        let _held = lock_folder(&folder).unwrap();
        assert_eq!(std::fs::read_to_string(folder.join(LOCK_FILE)).unwrap(), format!("{}\n", std::process::id()));
    }
}
