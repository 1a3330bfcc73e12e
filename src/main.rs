// zigringvth command line

use anyhow::Result;
use clap::{Parser, Subcommand};

#[derive(Parser)]
#[command(name = "zigringvth", version, about = "Threshold shifts from three ring oscillators, and ageing-aware Liberty")]
struct Cli {
    #[command(subcommand)]
    command: Commands,
}

#[derive(Subcommand)]
enum Commands {
    /// Serve jobs on stdin and stdout (started by the flow)
    #[command(hide = true)]
    Worker,
}

fn main() -> Result<()> {
    let cli = Cli::parse();
    match cli.command {
        Commands::Worker => zigringvth::pool::serve(),
    }
}
