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

/// Refuses an output path that can never be a folder of views: an empty
/// path, one that ends in . or .., a file, or a path under a file.
pub fn check_target(out: &Path) -> Result<(), Error> {
    let given = out.display();
    let text = out.as_os_str().as_encoded_bytes();
    let last = text
        .split(|&byte| byte == b'/')
        .rfind(|part| !part.is_empty())
        .unwrap_or_default();
    if text.is_empty() {
        return Err(input("output path '' is empty"));
    }
    if last == b"." || last == b".." {
        return Err(input(format!(
            "output path '{given}' ends in {}, but the views need a folder of their own",
            String::from_utf8_lossy(last)
        )));
    }

    let mut prefix = PathBuf::new();
    for component in out.components() {
        prefix.push(component);
        match fs::metadata(&prefix) {
            Ok(meta) if meta.is_dir() => continue,
            Ok(_) if prefix.as_path() == out => {
                return Err(input(format!(
                    "output path '{given}' is a file, not a folder"
                )));
            }
            Ok(_) => {
                return Err(input(format!(
                    "output path '{given}' lies under '{}', which is a file",
                    prefix.display()
                )));
            }
            Err(_) => break,
        }
    }
    Ok(())
}

/// File name and contents of every view, in the order spice, gds, lef.
fn render(views: &[Views]) -> Result<Vec<(String, Vec<u8>)>, Error> {
    let mut files = Vec::new();
    for view in views {
        let top = view
            .layout
            .top()
            .ok_or_else(|| Error::Failed("the layout holds no cell".to_string()))?;
        let name = &top.name;
        let spice = netlist::to_spice_file(&format!("{name}, written by glade"), &view.subckts)
            .map_err(|e| Error::Failed(format!("cannot encode {name}.spice: {e}")))?;
        let mut gds = Vec::new();
        layout::gds::to_gds(view.layout)
            .map_err(|e| Error::Failed(format!("cannot encode {name}.gds: {e}")))?
            .write(&mut gds)
            .map_err(|e| Error::Failed(format!("cannot encode {name}.gds: {e}")))?;
        let lef = layout::lef::to_text(top)
            .map_err(|e| Error::Failed(format!("cannot encode {name}.lef: {e}")))?;
        files.push((format!("{name}.spice"), spice.into_bytes()));
        files.push((format!("{name}.gds"), gds));
        files.push((format!("{name}.lef"), lef.into_bytes()));
    }
    Ok(files)
}

fn remove_all(paths: &[PathBuf]) {
    for path in paths {
        let _ = fs::remove_file(path);
    }
}

/// Writes every view to a hidden temporary file in `out` and, once all are
/// written, renames each over its old version. Other files in `out` are
/// never touched, and a failure before the renames leaves the old views.
pub fn write_views(out: &Path, views: &[Views]) -> Result<Vec<PathBuf>, Error> {
    check_target(out)?;
    let files = render(views)?;
    let given = out.display();
    let fault = |what: String| Error::Failed(format!("output folder '{given}': {what}"));

    fs::create_dir_all(out).map_err(|e| fault(format!("cannot create it: {e}")))?;
    for (name, _) in &files {
        if fs::symlink_metadata(out.join(name)).is_ok_and(|meta| meta.is_dir()) {
            return Err(fault(format!("{name} is a folder and cannot be replaced")));
        }
    }

    // temporary names carry the process id, so two runs never share one
    let mut staged = Vec::new();
    for (name, contents) in &files {
        let temporary = out.join(format!(".{name}.tmp-{}", std::process::id()));
        staged.push(temporary.clone());
        if let Err(e) = fs::write(&temporary, contents) {
            remove_all(&staged);
            return Err(fault(format!("cannot write {name}: {e}")));
        }
    }

    let mut written = Vec::new();
    for (index, (name, _)) in files.iter().enumerate() {
        let target = out.join(name);
        if let Err(e) = fs::rename(&staged[index], &target) {
            remove_all(&staged[index..]);
            return Err(fault(format!("cannot replace {name}: {e}")));
        }
        written.push(target);
    }
    Ok(written)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::prim::guard;
    use crate::units::Nm;
    use std::collections::BTreeMap;

    fn folder(name: &str) -> PathBuf {
        let folder =
            std::env::temp_dir().join(format!("glade_output_{name}_{}", std::process::id()));
        let _ = fs::remove_dir_all(&folder);
        fs::create_dir_all(&folder).unwrap();
        folder
    }

    fn contents(folder: &Path) -> BTreeMap<String, Vec<u8>> {
        fs::read_dir(folder)
            .unwrap()
            .map(|entry| entry.unwrap().path())
            .filter(|path| path.is_file())
            .map(|path| {
                let name = path.file_name().unwrap().to_string_lossy().to_string();
                (name, fs::read(&path).unwrap())
            })
            .collect()
    }

    fn ring(width_nm: i64) -> (Library, Subckt) {
        let params = guard::Params::new(guard::Kind::P, Nm::nm(width_nm), Nm::nm(5000)).unwrap();
        (guard::layout(&params), guard::schematic(&params))
    }

    fn write_ring(out: &Path, width_nm: i64) -> Result<Vec<PathBuf>, Error> {
        let (layout, schematic) = ring(width_nm);
        write_views(
            out,
            &[Views {
                layout: &layout,
                subckts: vec![&schematic],
            }],
        )
    }

    #[test]
    fn failed_staging_leaves_the_old_views_and_no_temporary_file() {
        let out = folder("staging");
        write_ring(&out, 5000).unwrap();
        fs::write(out.join("stale.txt"), "kept").unwrap();
        let before = contents(&out);

        // a folder on the temporary name of the second view makes its write fail
        let blocker = out.join(format!(".guard_p.gds.tmp-{}", std::process::id()));
        fs::create_dir(&blocker).unwrap();
        fs::write(blocker.join("inside"), "x").unwrap();
        let error = write_ring(&out, 6000).unwrap_err();

        assert_eq!(error.exit_code(), 1);
        let message = error.to_string();
        assert!(
            message.contains(&format!("'{}'", out.display())),
            "{message}"
        );
        assert!(!message.contains(".tmp-"), "{message}");
        fs::remove_dir_all(&blocker).unwrap();
        assert_eq!(contents(&out), before);
        let _ = fs::remove_dir_all(&out);
    }

    #[test]
    fn rerun_replaces_only_the_cells_own_views() {
        let out = folder("rerun");
        write_ring(&out, 5000).unwrap();
        fs::write(out.join("stale.txt"), "kept").unwrap();
        let before = contents(&out);
        let written = write_ring(&out, 6000).unwrap();

        let after = contents(&out);
        assert_eq!(written.len(), 3);
        assert_eq!(after.len(), before.len());
        assert_eq!(after["stale.txt"], b"kept");
        assert_ne!(after["guard_p.gds"], before["guard_p.gds"]);
        let _ = fs::remove_dir_all(&out);
    }

    #[test]
    fn a_folder_on_a_view_name_is_a_fault_before_any_write() {
        let out = folder("view_folder");
        fs::create_dir(out.join("guard_p.lef")).unwrap();
        let error = write_ring(&out, 5000).unwrap_err();
        assert_eq!(error.exit_code(), 1);
        assert!(error.to_string().contains("guard_p.lef"), "{error}");
        assert!(contents(&out).is_empty(), "{:?}", contents(&out).keys());
        let _ = fs::remove_dir_all(&out);
    }

    fn refused(path: &str) -> Error {
        check_target(Path::new(path)).expect_err(path)
    }

    #[test]
    fn dot_paths_are_bad_input() {
        for path in [
            "", ".", "..", "./", "../", "out/.", "out/..", "out/./", "/tmp/..",
        ] {
            let error = refused(path);
            assert_eq!(error.exit_code(), 2, "{path}");
            assert!(error.to_string().contains(&format!("'{path}'")), "{error}");
        }
    }

    #[test]
    fn names_that_only_look_like_dots_pass() {
        for path in [
            "...",
            ".out",
            "out/.hidden",
            "./out",
            "../out",
            "out/../views",
        ] {
            let error = check_target(Path::new(path)).err();
            assert!(
                !error.iter().any(|e| e.to_string().contains("ends in")),
                "{path}: {error:?}"
            );
        }
    }
}
