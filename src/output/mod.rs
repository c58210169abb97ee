use crate::layout::{self, Library};
use crate::netlist::{self, Subckt};
use crate::{input, Error};
use std::fs;
use std::path::{Path, PathBuf};

/// The three views of one cell.
pub struct Views<'a> {
    pub layout: &'a Library,
    pub subckts: Vec<&'a Subckt>,
}

fn sibling(out: &Path, tag: &str) -> PathBuf {
    let name = out
        .file_name()
        .map(|n| n.to_string_lossy().to_string())
        .unwrap_or_else(|| "out".to_string());
    let parent = out
        .parent()
        .filter(|p| !p.as_os_str().is_empty())
        .unwrap_or(Path::new("."));
    parent.join(format!(".{name}.{tag}-{}", std::process::id()))
}

pub fn check_target(out: &Path) -> Result<(), Error> {
    if out.exists() && !out.is_dir() {
        return Err(input(format!(
            "output path {} is an existing file, not a folder",
            out.display()
        )));
    }
    if out.as_os_str().is_empty() {
        return Err(input("output path is empty"));
    }
    Ok(())
}

fn write_all(folder: &Path, views: &[Views]) -> Result<(), String> {
    for view in views {
        let top = view.layout.top().ok_or("empty layout")?;
        let name = &top.name;
        layout::gds::write(view.layout, &folder.join(format!("{name}.gds")))?;
        layout::lef::write(top, &folder.join(format!("{name}.lef")))?;
        netlist::write(
            &folder.join(format!("{name}.spice")),
            &format!("{name}, written by glade"),
            &view.subckts,
        )?;
    }
    Ok(())
}

/// Writes every view into a temporary folder beside `out` and renames it into
/// place, so that a failure leaves the earlier views as they were.
pub fn write_views(out: &Path, views: &[Views]) -> Result<Vec<PathBuf>, Error> {
    check_target(out)?;
    let parent = out
        .parent()
        .filter(|p| !p.as_os_str().is_empty())
        .unwrap_or(Path::new("."));
    fs::create_dir_all(parent)
        .map_err(|e| Error::Failed(format!("cannot create {}: {e}", parent.display())))?;
    let staging = sibling(out, "tmp");
    let _ = fs::remove_dir_all(&staging);
    fs::create_dir(&staging)
        .map_err(|e| Error::Failed(format!("cannot create {}: {e}", staging.display())))?;
    if let Err(message) = write_all(&staging, views) {
        let _ = fs::remove_dir_all(&staging);
        return Err(Error::Failed(message));
    }
    let retired = sibling(out, "old");
    if out.exists() {
        fs::rename(out, &retired).map_err(|e| {
            let _ = fs::remove_dir_all(&staging);
            Error::Failed(format!("cannot move {} aside: {e}", out.display()))
        })?;
    }
    if let Err(e) = fs::rename(&staging, out) {
        if retired.exists() {
            let _ = fs::rename(&retired, out);
        }
        let _ = fs::remove_dir_all(&staging);
        return Err(Error::Failed(format!(
            "cannot rename into {}: {e}",
            out.display()
        )));
    }
    let _ = fs::remove_dir_all(&retired);
    let mut written = Vec::new();
    for view in views {
        if let Some(top) = view.layout.top() {
            for extension in ["spice", "gds", "lef"] {
                written.push(out.join(format!("{}.{extension}", top.name)));
            }
        }
    }
    Ok(written)
}
