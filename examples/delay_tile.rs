//! Writes the 2 by 2 tile of delay cells as one GDS, for a scratch DRC run:
//! cargo run --release --example delay_tile -- FOLDER [wn wp wn_aux wp_aux name]

use glade::block::delay::{self, Params};
use glade::layout::gds;
use glade::units::Nm;
use std::path::PathBuf;

fn main() {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let Some(folder) = args.first().map(PathBuf::from) else {
        eprintln!("delay_tile: give an output folder");
        std::process::exit(2);
    };
    let sizes = match args.len() {
        1 => ["0.3", "0.6", "0.15", "0.3", delay::CELL].map(String::from).to_vec(),
        6 => args[1..].to_vec(),
        _ => {
            eprintln!("delay_tile: give a folder, or a folder and wn wp wn_aux wp_aux name");
            std::process::exit(2);
        }
    };
    let width = |text: &str| {
        Nm::parse_um(text).unwrap_or_else(|e| {
            eprintln!("delay_tile: {e}");
            std::process::exit(2);
        })
    };
    let params = Params::new(
        &sizes[4],
        width(&sizes[0]),
        width(&sizes[1]),
        width(&sizes[2]),
        width(&sizes[3]),
    )
    .unwrap_or_else(|e| {
        eprintln!("delay_tile: {e}");
        std::process::exit(2);
    });
    let library = delay::tile(&params).unwrap_or_else(|e| {
        eprintln!("delay_tile: {e}");
        std::process::exit(1);
    });
    let name = &library.top().expect("the tile").name;
    let path = folder.join(format!("{name}.gds"));
    let written = std::fs::create_dir_all(&folder)
        .map_err(|e| e.to_string())
        .and_then(|_| gds::write(&library, &path));
    if let Err(e) = written {
        eprintln!("delay_tile: {e}");
        std::process::exit(1);
    }
    println!("wrote {}", path.display());
}
