use std::io::Write;

fn main() {
    match glade::cli::run(std::env::args_os().skip(1)) {
        Ok(report) => {
            // a closed pipe, as in `glade --help | head`, is no failure
            let _ = std::io::stdout().write_all(report.as_bytes());
        }
        Err(error) => {
            let text = error.to_string().replace('\n', " ");
            eprintln!("glade: {text}");
            std::process::exit(error.exit_code());
        }
    }
}
