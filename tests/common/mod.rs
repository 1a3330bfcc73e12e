// Set-up shared by the cell and latch tests

use std::path::{Path, PathBuf};
use zigringvth::kit::Kit;
use zigringvth::kit::liberty::KitLibrary;
use zigringvth::sim::pool::Pool;

/// An empty folder of its own for one test of one test file
pub fn scratch(file: &str, name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("zigringvth-{file}-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

/// Workers without a cache, so that every run is simulated
pub fn pool(workers: usize, folder: &Path) -> Pool {
    // SAFETY: set before any worker starts, to the same value in every test
    unsafe { std::env::set_var("ZIGRINGVTH_EXE", env!("CARGO_BIN_EXE_zigringvth")) };
    Pool::new(workers, None, &folder.join("run")).unwrap()
}

pub fn kit() -> (Kit, KitLibrary) {
    let kit = Kit::locate().unwrap();
    let library = KitLibrary::read(&kit.liberty_tt()).unwrap();
    (kit, library)
}
