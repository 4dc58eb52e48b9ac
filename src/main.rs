mod arc;
mod cache;
mod capacitance;
mod cell;
mod constraint;
mod corner;
mod deck;
mod delay;
mod fit;
mod kit;
mod liberty;
mod lookup;
mod meta;
mod mtbf;
mod plot;
mod pool;
mod profile;
mod ranges;
mod reference;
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
        /// start the setup and hold searches from the libraries in this folder (CORNER/CELL.lib)
        #[arg(long)]
        guesses: Option<PathBuf>,
        /// keep those libraries' setup and hold index instead of probing for it
        #[arg(long, requires = "guesses")]
        keep_index: bool,
        /// take the log of every run whose deck, commands, kit files and ngspice are unchanged from build/cache
        #[arg(long)]
        reuse: bool,
    },
    /// Writes signoff's kit medians and a comparison at the kit's first constraint point into the corner reports
    Reference {
        /// log of `signoff run ... -v`
        #[arg(long)]
        log: PathBuf,
        /// folder of the written libraries (CORNER/CELL.lib)
        #[arg(long, default_value = "liberty")]
        liberty: PathBuf,
        /// metastability table, for the load on Q
        #[arg(long, default_value = "results/metastability.csv")]
        table: PathBuf,
        /// folder of the corner reports
        #[arg(long, default_value = "reports")]
        reports: PathBuf,
    },
    /// Measures setup and hold against the history of D at a few points of every table, and chooses each table's history
    History {
        /// run configuration, whose cells are taken at their corners
        #[arg(long, default_value = "ci/release.toml")]
        run: PathBuf,
        /// copy the curve to results/history_curves.csv and the choice to histories.toml
        #[arg(long)]
        publish: bool,
        /// take the log of every run whose deck, commands, kit files and ngspice are unchanged from build/cache;
        /// a published curve gives its cost, so it is always simulated afresh
        #[arg(long, conflicts_with = "publish")]
        reuse: bool,
    },
    /// Splits one run of each kind into start-up sequence, measured event and tail
    Profile {
        /// run configuration, whose cells are taken at their corners
        #[arg(long)]
        run: PathBuf,
    },
    /// Held-out offsets against the written table, and setup and hold between the grid points of the written libraries
    Verify {
        /// metastability table to judge
        #[arg(long, default_value = "results/metastability.csv")]
        table: PathBuf,
        /// folder of the written libraries, one CORNER/CELL.lib for each flip-flop row of the table
        #[arg(long, default_value = "liberty")]
        liberty: PathBuf,
        /// one gate alone
        #[arg(long, value_enum)]
        only: Option<Gate>,
        /// take the log of every run whose deck, commands, kit files and ngspice are unchanged from build/cache
        #[arg(long)]
        reuse: bool,
    },
    /// MTBF of each crossing of a chain file, or the per-corner table of the characterised flip-flops
    Mtbf {
        /// metastability table
        #[arg(long, default_value = "results/metastability.csv")]
        table: PathBuf,
        /// chain file: one [[crossing]] for each clock-domain crossing
        #[arg(long, required_unless_present = "report")]
        chains: Option<PathBuf>,
        /// required MTBF of every crossing, years; overrides the chain file's
        #[arg(long)]
        required_years: Option<f64>,
        /// only these corners of the table
        #[arg(long, value_delimiter = ',')]
        corners: Option<Vec<String>>,
        /// write the per-corner table of 2- and 3-stage chains to this file instead
        #[arg(long, conflicts_with = "chains")]
        report: Option<PathBuf>,
    },
}

#[derive(Clone, Copy, PartialEq, Eq, clap::ValueEnum)]
enum Gate {
    /// held-out offsets of the metastability table
    Heldout,
    /// setup and hold between the grid points of the libraries
    Between,
}

fn main() {
    let cli = Cli::parse();
    if let Err(err) = dispatch(cli) {
        eprintln!("resfit: error: {err:#}");
        std::process::exit(1);
    }
}

fn dispatch(cli: Cli) -> Result<()> {
    if let Command::Mtbf { table, chains, required_years, corners, report } = &cli.command {
        let rows = table::read_rows(table)?;
        return match (chains, report) {
            (Some(chains), None) => {
                let file = mtbf::read_chain_file(chains)?;
                print!("{}", mtbf::chain_report(&rows, &file, *required_years, corners.as_deref())?);
                Ok(())
            }
            (None, Some(report)) => {
                let text = mtbf::corner_table(&rows, &format!("resfit mtbf --table {} --report FILE", table.display()))?;
                std::fs::write(report, text)?;
                println!("wrote {}", report.display());
                Ok(())
            }
            _ => anyhow::bail!("give either --chains or --report"),
        };
    }
    let kit = kit::Kit::open(cli.pdk_root.as_deref(), &cli.kit)?;
    let jobs = cli.jobs.unwrap_or_else(pool::default_jobs);
    let root = std::env::current_dir()?;
    let cached = |reuse: bool| cache::RunCache::for_kit(&kit, &root.join(cache::FOLDER), reuse).and_then(cache::install);
    match cli.command {
        Command::Characterise { run, publish, metastability_only, guesses, keep_index, reuse } => {
            let cache = cached(reuse)?;
            let result = run::characterise(&root, &kit, &run::Options { run, publish, liberty: !metastability_only, guesses, keep_index, jobs });
            println!("{}", cache.summary());
            result
        }
        Command::Reference { log, liberty, table, reports } => reference::record_reference(&root, &kit, &log, &liberty, &table, &reports, jobs),
        Command::History { run, publish, reuse } => {
            let cache = cached(reuse)?;
            let result = constraint::curve::history_run(&root, &kit, &run, publish, jobs);
            println!("{}", cache.summary());
            result
        }
        Command::Profile { run } => profile::profile(&root, &kit, &run, jobs),
        Command::Verify { table, liberty, only, reuse } => {
            let cache = cached(reuse)?;
            let heldout = if only != Some(Gate::Between) { verify::heldout_gate(&root, &kit, &table, jobs) } else { Ok(()) };
            let between = if only != Some(Gate::Heldout) { verify::between_gate(&root, &kit, &table, &liberty, jobs) } else { Ok(()) };
            println!("{}", cache.summary());
            match (heldout, between) {
                (Ok(()), Ok(())) => Ok(()),
                (Err(err), Ok(())) | (Ok(()), Err(err)) => Err(err),
                (Err(first), Err(second)) => Err(anyhow::anyhow!("{first:#}\n{second:#}")),
            }
        }
        Command::Mtbf { .. } => anyhow::bail!("the MTBF calculator runs before the kit is opened"),
    }
}
