use anyhow::{Context, Result};
use std::fs;
use std::path::Path;

/// Writes through a temporary name in the same folder, so that no reader sees a partial
/// file; the name carries the process and a count, so that threads never share one.
pub fn write_atomic(path: &Path, bytes: &[u8]) -> Result<()> {
    static COUNT: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
    let folder = path.parent().context("path has no folder")?;
    fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    let count = COUNT.fetch_add(1, std::sync::atomic::Ordering::Relaxed);
    let temporary = folder.join(format!(
        ".{}.{}.{}.tmp",
        path.file_name().context("path has no file name")?.to_string_lossy(),
        std::process::id(),
        count
    ));
    let written = fs::write(&temporary, bytes)
        .and_then(|()| fs::rename(&temporary, path))
        .with_context(|| format!("cannot write {}", path.display()));
    if written.is_err() {
        fs::remove_file(&temporary).ok();
    }
    written
}
