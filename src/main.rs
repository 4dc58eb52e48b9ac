mod arc;
mod capacitance;
mod cell;
mod corner;
mod deck;
mod delay;
mod fit;
mod kit;
mod liberty;
mod meta;
mod plot;
mod pool;
mod report;
mod run;
mod runid;
mod session;
mod stimulus;
mod sweep;
mod table;
mod units;
mod verify;

use anyhow::Result;
use clap::{Parser, Subcommand};
use std::path::PathBuf;

#[derive(Parser)]
#[command(name = "resfit", version, about = "Metastability and timing characterisation of SG13G2 sequential cells")]
struct Cli {
    /// PDK_ROOT (default: $PDK_ROOT, else /opt/pdk)
    #[arg(long, global = true)]
    pdk_root: Option<PathBuf>,
    /// process kit
    #[arg(long, global = true, default_value = kit::KIT_NAME)]
    kit: String,
    /// parallel ngspice sessions (default: one per core)
    #[arg(short, long, global = true)]
    jobs: Option<usize>,
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Measure, fit and write models for the cells and corners of a run configuration
    Characterise {
        /// run configuration
        #[arg(long, default_value = "ci/release.toml")]
        run: PathBuf,
        /// copy the written models into results/, liberty/ and reports/
        #[arg(long)]
        publish: bool,
        /// pin capacitance and metastability only: no delay arcs, no Liberty
        #[arg(long, conflicts_with = "publish")]
        metastability_only: bool,
    },
    /// Held-out offsets: direct transients against the prediction from the written table
    Verify {
        /// metastability table to judge
        #[arg(long, default_value = "results/metastability.csv")]
        table: PathBuf,
    },
}

fn main() {
    let cli = Cli::parse();
    if let Err(err) = dispatch(cli) {
        eprintln!("resfit: error: {err:#}");
        std::process::exit(1);
    }
}

fn dispatch(cli: Cli) -> Result<()> {
    let kit = kit::Kit::open(cli.pdk_root.as_deref(), &cli.kit)?;
    let jobs = cli.jobs.unwrap_or_else(pool::default_jobs);
    let root = std::env::current_dir()?;
    match cli.command {
        Command::Characterise { run, publish, metastability_only } => {
            run::characterise(&root, &kit, &run::Options { run, publish, liberty: !metastability_only, jobs })
        }
        Command::Verify { table } => verify::heldout_gate(&root, &kit, &table, jobs),
    }
}
