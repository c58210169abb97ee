fn main() {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match glade::cli::run(&args) {
        Ok(report) => print!("{report}"),
        Err(error) => {
            let text = error.to_string().replace('\n', " ");
            eprintln!("glade: {text}");
            std::process::exit(error.exit_code());
        }
    }
}
