// ------------------------------------------------------------------------------
// output.rs   output files written as one set
// ------------------------------------------------------------------------------

use std::fs;
use std::io::ErrorKind;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};

use crate::error::CellError;

// Tells apart the temporary names of one process
static SERIAL: AtomicUsize = AtomicUsize::new(0);

fn fail(message: impl Into<String>) -> CellError {
    CellError::Output(message.into())
}

fn serial() -> String {
    format!("{}-{}", std::process::id(), SERIAL.fetch_add(1, Ordering::Relaxed))
}

fn exists(path: &Path) -> bool {
    fs::symlink_metadata(path).is_ok()
}

// The empty parent of a relative name is the working folder
fn or_here(path: &Path) -> &Path {
    if path.as_os_str().is_empty() {
        Path::new(".")
    } else {
        path
    }
}

// ------------------------------------------------------------------------------
// Checks ahead of a run
// ------------------------------------------------------------------------------

// The folder need not exist yet, and none is made here. Its nearest existing
// ancestor must be a folder that takes a new file, which is tried with a probe
// file that is removed at once.
pub fn check_folder(folder: &Path) -> Result<(), CellError> {
    let found = folder.ancestors().map(or_here).find(|path| exists(path)).unwrap_or(Path::new("."));
    if !found.is_dir() {
        return Err(fail(if found == or_here(folder) {
            format!("{} is not a folder", folder.display())
        } else {
            format!("{} cannot be made, because {} is not a folder", folder.display(), found.display())
        }));
    }
    let probe = found.join(format!(".asterpad-probe.{}", serial()));
    fs::OpenOptions::new()
        .write(true)
        .create_new(true)
        .open(&probe)
        .map_err(|error| fail(format!("{} cannot be written: {}: {error}", folder.display(), found.display())))?;
    fs::remove_file(&probe).map_err(|error| fail(format!("{}: probe file left behind: {error}", probe.display())))
}

// Each file's folder, and no folder where a file goes
pub fn check_targets(paths: &[PathBuf]) -> Result<(), CellError> {
    let mut checked: Vec<&Path> = Vec::new();
    for path in paths {
        let folder = match (path.parent(), path.file_name()) {
            (Some(folder), Some(_)) => or_here(folder),
            _ => return Err(fail(format!("{} names no file", path.display()))),
        };
        if !checked.contains(&folder) {
            check_folder(folder)?;
            checked.push(folder);
        }
        if path.is_dir() {
            return Err(fail(format!("{} is a folder, where a file is to be written", path.display())));
        }
    }
    Ok(())
}

// ------------------------------------------------------------------------------
// File set
// ------------------------------------------------------------------------------

// Files go to temporary names beside their targets and are renamed only when
// every one of them was written. A set dropped before its commit removes its
// temporary files and the folders that it made.
#[derive(Debug, Default)]
pub struct FileSet {
    staged: Vec<(PathBuf, PathBuf)>,
    made: Vec<PathBuf>,
    committed: bool,
}

impl FileSet {
    pub fn new() -> FileSet {
        FileSet::default()
    }

    fn make_folder(&mut self, folder: &Path) -> Result<(), CellError> {
        let missing: Vec<PathBuf> = folder
            .ancestors()
            .take_while(|path| !path.as_os_str().is_empty() && !exists(path))
            .map(Path::to_path_buf)
            .collect();
        for path in missing.into_iter().rev() {
            fs::create_dir(&path).map_err(|error| fail(format!("{}: {error}", path.display())))?;
            self.made.push(path);
        }
        Ok(())
    }

    // Temporary name of one file of the set, for writers that take a path
    pub fn stage(&mut self, path: &Path) -> Result<PathBuf, CellError> {
        let (folder, name) = match (path.parent(), path.file_name()) {
            (Some(folder), Some(name)) => (folder, name),
            _ => return Err(fail(format!("{} names no file", path.display()))),
        };
        if self.staged.iter().any(|(_, target)| target == path) {
            return Err(fail(format!("{} is given twice in one set of files", path.display())));
        }
        self.make_folder(folder)?;
        let temporary = folder.join(format!(".{}.{}.partial", name.to_string_lossy(), serial()));
        self.staged.push((temporary.clone(), path.to_path_buf()));
        Ok(temporary)
    }

    pub fn write(&mut self, path: &Path, contents: impl AsRef<[u8]>) -> Result<(), CellError> {
        let temporary = self.stage(path)?;
        fs::write(&temporary, contents).map_err(|error| fail(format!("{}: {error}", path.display())))
    }

    // Renames in the order staged. A rename that fails after others leaves those
    // in place, and the message names them.
    pub fn commit(mut self) -> Result<Vec<PathBuf>, CellError> {
        let blocked: Vec<String> = self
            .staged
            .iter()
            .filter(|(_, target)| target.is_dir())
            .map(|(_, target)| format!("{} is a folder, where a file is to be written", target.display()))
            .collect();
        if !blocked.is_empty() {
            return Err(fail(blocked.join("\n")));
        }
        for index in 0..self.staged.len() {
            let (temporary, target) = &self.staged[index];
            if let Err(error) = fs::rename(temporary, target) {
                let message = format!("{}: {error}", target.display());
                let placed: Vec<PathBuf> = self.staged.drain(..index).map(|(_, target)| target).collect();
                if placed.is_empty() {
                    return Err(fail(message));
                }
                let names: Vec<String> = placed.iter().map(|path| path.display().to_string()).collect();
                return Err(fail(format!("{message}\nalready renamed: {}", names.join(", "))));
            }
        }
        self.committed = true;
        Ok(self.staged.iter().map(|(_, target)| target.clone()).collect())
    }
}

impl Drop for FileSet {
    fn drop(&mut self) {
        if self.committed {
            return;
        }
        for (temporary, _) in &self.staged {
            match fs::remove_file(temporary) {
                Ok(()) => {}
                Err(error) if error.kind() == ErrorKind::NotFound => {}
                Err(error) => eprintln!("{}: temporary file left behind: {error}", temporary.display()),
            }
        }

        // Only empty folders go, so a file of another run is never removed.
        for folder in self.made.iter().rev() {
            let _ = fs::remove_dir(folder);
        }
    }
}

// ------------------------------------------------------------------------------
// Tests
// ------------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    // Empty scratch folder under the build folder
    fn scratch(name: &str) -> PathBuf {
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("../build/test-output/output").join(name);
        if folder.exists() {
            fs::remove_dir_all(&folder).expect("an old scratch folder removed");
        }
        fs::create_dir_all(&folder).expect("a scratch folder");
        folder
    }

    // Every name under a folder, relative to it
    fn contents(folder: &Path) -> Vec<String> {
        let mut names = Vec::new();
        let mut pending = vec![folder.to_path_buf()];
        while let Some(here) = pending.pop() {
            for entry in fs::read_dir(&here).expect("a readable folder") {
                let path = entry.expect("an entry").path();
                names.push(path.strip_prefix(folder).expect("inside").display().to_string());
                if path.is_dir() {
                    pending.push(path);
                }
            }
        }
        names.sort();
        names
    }

    fn message(result: Result<impl std::fmt::Debug, CellError>) -> String {
        result.expect_err("an error").to_string()
    }

    // Folder checks
    #[test]
    fn existing_and_missing_folders_pass_and_none_is_made() {
        let folder = scratch("check_pass");
        check_folder(&folder).expect("an existing folder");
        check_folder(&folder.join("one/two")).expect("a folder that can be made");
        assert!(contents(&folder).is_empty(), "{:?}", contents(&folder));
    }

    #[test]
    fn folder_under_a_file_fails_and_names_both() {
        let folder = scratch("check_under_file");
        let file = folder.join("plain");
        fs::write(&file, "text").expect("a file");
        let target = file.join("deeper/out");
        let found = message(check_folder(&target));
        assert!(found.contains(&target.display().to_string()) && found.contains("plain is not a folder"), "{found}");
        assert_eq!(contents(&folder), ["plain"]);
    }

    #[test]
    fn file_in_place_of_the_folder_fails() {
        let folder = scratch("check_file");
        let file = folder.join("out");
        fs::write(&file, "text").expect("a file");
        let found = message(check_folder(&file));
        assert!(found.ends_with(&format!("{} is not a folder", file.display())), "{found}");
    }

    #[test]
    fn target_that_is_a_folder_fails() {
        let folder = scratch("check_target");
        let free = folder.join("a.lib");
        let taken = folder.join("b.lib");
        fs::create_dir(&taken).expect("a folder");
        check_targets(std::slice::from_ref(&free)).expect("a free target");
        for order in [[free.clone(), taken.clone()], [taken.clone(), free.clone()]] {
            let found = message(check_targets(&order));
            assert!(found.contains(&format!("{} is a folder", taken.display())), "{found}");
        }
        assert_eq!(message(check_targets(&[PathBuf::from("/")])), "output: / names no file");
    }

    // Sets
    #[test]
    fn committed_set_leaves_only_its_files() {
        let folder = scratch("commit");
        let mut files = FileSet::new();
        files.write(&folder.join("a.txt"), "first").expect("written");
        files.write(&folder.join("deep/b.txt"), "second").expect("written");
        let written = files.commit().expect("committed");
        assert_eq!(written, [folder.join("a.txt"), folder.join("deep/b.txt")]);
        assert_eq!(contents(&folder), ["a.txt", "deep", "deep/b.txt"]);
        assert_eq!(fs::read_to_string(folder.join("deep/b.txt")).expect("a file"), "second");
    }

    #[test]
    fn commit_replaces_an_older_file() {
        let folder = scratch("replace");
        fs::write(folder.join("a.txt"), "old").expect("an old file");
        let mut files = FileSet::new();
        files.write(&folder.join("a.txt"), "new").expect("written");
        files.commit().expect("committed");
        assert_eq!(fs::read_to_string(folder.join("a.txt")).expect("a file"), "new");
        assert_eq!(contents(&folder), ["a.txt"]);
    }

    #[test]
    fn dropped_set_leaves_nothing() {
        let folder = scratch("dropped");
        let mut files = FileSet::new();
        files.write(&folder.join("made/a.txt"), "first").expect("written");
        files.write(&folder.join("made/deeper/b.txt"), "second").expect("written");
        assert_eq!(contents(&folder).len(), 4, "{:?}", contents(&folder));
        drop(files);
        assert!(contents(&folder).is_empty(), "{:?}", contents(&folder));
    }

    #[test]
    fn folder_at_a_target_stops_every_rename_in_either_order() {
        let folder = scratch("blocked");
        fs::create_dir(folder.join("b.txt")).expect("a folder at a target");
        for names in [["a.txt", "b.txt"], ["b.txt", "a.txt"]] {
            let mut files = FileSet::new();
            for name in names {
                files.write(&folder.join(name), name).expect("written");
            }
            let found = message(files.commit());
            assert!(found.contains("b.txt is a folder"), "{found}");
            assert_eq!(contents(&folder), ["b.txt"]);
        }
    }

    #[test]
    fn file_given_twice_fails() {
        let folder = scratch("twice");
        let mut files = FileSet::new();
        files.write(&folder.join("a.txt"), "first").expect("written");
        let found = message(files.write(&folder.join("a.txt"), "second"));
        assert!(found.contains("given twice"), "{found}");
        drop(files);
        assert!(contents(&folder).is_empty());
    }

    #[test]
    fn write_under_a_file_fails_and_leaves_the_rest_out() {
        let folder = scratch("under_file");
        fs::write(folder.join("plain"), "text").expect("a file");
        let mut files = FileSet::new();
        files.write(&folder.join("made/a.txt"), "first").expect("written");
        let found = message(files.write(&folder.join("plain/b.txt"), "second"));
        assert!(found.contains("plain"), "{found}");
        drop(files);
        assert_eq!(contents(&folder), ["plain"]);
    }
}
