use crate::config::{CellPlan, CellSetup, Corner, Library, Plan};
use crate::lef::Macro;
use crate::logic::{assignments, when, Expr, Pair, State};
use crate::ngspice::Session;
use crate::tables::{mean, slowest, Table};
use crate::wave::{pwl_text, slew, Edge, Run, Trace};
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::io::IsTerminal;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

const PS: f64 = 1e-12;
const FF: f64 = 1e-15;

// every run starts from the operating point, so edges wait for the fixture's VB to be steady
const PREAMBLE_EDGE: f64 = 60.0 * PS;
const PREAMBLE_SLEW: f64 = 15.0 * PS;
const MAIN_EDGE: f64 = 250.0 * PS;
const SETTLE: f64 = 300.0 * PS;

// ngspice's own error control places the points on an edge; this only bounds the steps between
const MAX_STEP: f64 = 2.0 * PS;

// a latch's constraint searches: the bracket, the number of halvings and the disturbance limits
const SEARCH_LOW: f64 = -60.0 * PS;
const SEARCH_HIGH: f64 = 140.0 * PS;
const SEARCH_STEPS: usize = 9;
const PUSH_OUT_LIMIT: f64 = 0.10;
const GLITCH_LIMIT: f64 = 0.10;

// a 10 mV step on a bias pin gives its capacitance as charge over the step
const BIAS_STEP: f64 = 0.01;

// charge and energy are taken over the input edge and this long after it, to keep the slow
// thermal drift of the base currents out
const CHARGE_WINDOW: f64 = 20.0 * PS;
const ENERGY_WINDOW: f64 = 150.0 * PS;

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum ArcKind {
    Combinational,
    RisingEdge,
    FallingEdge,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Check {
    Setup,
    Hold,
}

/// One figure measured by one session
#[derive(Debug, Clone)]
pub enum Measured {
    Timing { from: String, to: String, kind: ArcKind, output_rises: bool, input_rises: bool, delay: Table, transition: Table },
    Energy { related: String, pin: String, output_rises: bool, energy: Table },
    Capacitance { pin: String, farads: f64 },
    Leakage { state: String, watts: f64 },
    Constraint { pin: String, related: String, check: Check, pin_rises: bool, table: Table },
}

#[derive(Debug, Clone)]
pub struct Arc {
    pub from: String,
    pub to: String,
    pub kind: ArcKind,
    pub positive: bool,
    pub negative: bool,
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
}

#[derive(Debug, Clone)]
pub struct Power {
    pub related: String,
    pub pin: String,
    pub rise: Table,
    pub fall: Table,
}

#[derive(Debug, Clone)]
pub struct Constraint {
    pub pin: String,
    pub related: String,
    pub check: Check,
    pub rise: Table,
    pub fall: Table,
}

#[derive(Debug, Clone, PartialEq)]
pub enum Direction {
    Input,
    Output,
}

#[derive(Debug, Clone)]
pub struct PinResult {
    pub name: String,
    pub direction: Direction,
    pub capacitance: Option<f64>,
    pub complement: Option<String>,
    pub function: Option<String>,
}

/// Everything Liberty says of one cell at one corner
#[derive(Debug, Clone)]
pub struct CellResult {
    pub name: String,
    pub area: f64,
    pub supplies: Vec<(String, String)>,
    pub pins: Vec<PinResult>,
    pub latch: Option<crate::config::Latch>,
    pub arcs: Vec<Arc>,
    pub powers: Vec<Power>,
    pub constraints: Vec<Constraint>,
    pub leakage: Vec<(String, f64)>,
    pub max_capacitance: Option<f64>,
}

/// Where the inputs of a characterisation are and where its runs go
pub struct Setting<'a> {
    pub library: &'a Library,
    pub plan: &'a Plan,
    pub corner: &'a Corner,
    pub extracted: PathBuf,
    pub kit: PathBuf,
    pub work: PathBuf,
    pub jobs: usize,
}

/// The subcircuit ports of an extracted netlist, in order
pub fn subckt_ports(netlist: &Path, cell: &str) -> Result<Vec<String>> {
    let text = std::fs::read_to_string(netlist).with_context(|| format!("cannot read the extracted netlist {}", netlist.display()))?;
    let mut ports = None;
    let mut ends = false;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            [keyword, name, rest @ ..] if keyword.eq_ignore_ascii_case(".subckt") && name.eq_ignore_ascii_case(cell) => {
                ports = Some(rest.iter().map(|port| port.to_string()).collect::<Vec<_>>());
            }
            [keyword, ..] if keyword.eq_ignore_ascii_case(".ends") && ports.is_some() => ends = true,
            _ => {}
        }
    }
    match ports {
        Some(ports) if ends && !ports.is_empty() => Ok(ports),
        Some(_) => bail!("{} has no .ends for {cell}, or no ports", netlist.display()),
        None => bail!("{} holds no .subckt {cell}", netlist.display()),
    }
}

/// Sum of the extracted capacitors on a net, for a pin with no device behind it
pub fn wiring_capacitance(netlist: &Path, net: &str) -> Result<f64> {
    let text = std::fs::read_to_string(netlist).with_context(|| format!("cannot read the extracted netlist {}", netlist.display()))?;
    let mut total = 0.0;
    for (number, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() < 4 || !words[0].to_ascii_uppercase().starts_with('C') {
            continue;
        }
        if !(words[1].eq_ignore_ascii_case(net) || words[2].eq_ignore_ascii_case(net)) {
            continue;
        }
        let value = spice_number(words[3]).with_context(|| format!("{} line {}: cannot read '{}'", netlist.display(), number + 1, words[3]))?;
        total += value;
    }
    Ok(total)
}

fn spice_number(word: &str) -> Option<f64> {
    let lower = word.to_ascii_lowercase();
    for (suffix, scale) in [("meg", 1e6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3)] {
        if let Some(stem) = lower.strip_suffix(suffix) {
            return stem.parse::<f64>().ok().map(|value| value * scale);
        }
    }
    lower.parse::<f64>().ok()
}

fn spiceinit(kit: &Path) -> Result<String> {
    let folder = kit.join("libs.tech/ngspice/osdi");
    let mut libraries: Vec<PathBuf> = std::fs::read_dir(&folder)
        .with_context(|| format!("the kit has no {}", folder.display()))?
        .filter_map(|entry| entry.ok().map(|entry| entry.path()))
        .filter(|path| path.extension().is_some_and(|extension| extension == "osdi"))
        .collect();
    libraries.sort();
    if libraries.is_empty() {
        bail!("the kit has no compiled models in {}", folder.display());
    }
    let mut text = String::from("set num_threads=1\nset ng_nomodcheck\nset wr_singlescale\n");
    for library in libraries {
        text.push_str(&format!("osdi {}\n", library.display()));
    }
    Ok(text)
}

/// One cell's deck and its stimulus, shared by every session on it
struct Bench<'a> {
    setting: &'a Setting<'a>,
    setup: CellSetup,
    ports: Vec<String>,
    inputs: Vec<String>,
    outputs: Vec<String>,
    biases: Vec<String>,
    edge: Edge,
}

#[derive(Debug, Clone)]
struct Drive {
    initial: bool,
    events: Vec<(f64, bool, f64)>,
}

impl Drive {
    fn steady(value: bool) -> Drive {
        Drive { initial: value, events: Vec::new() }
    }

    fn then(mut self, middle: f64, value: bool, slew: f64) -> Drive {
        self.events.push((middle, value, slew));
        self
    }
}

struct Stimulus {
    drives: BTreeMap<String, Drive>,
    bias_step: Option<(String, f64)>,
    load: f64,
    stop: f64,
    step: f64,
}

impl<'a> Bench<'a> {
    fn new(setting: &'a Setting<'a>, plan: &CellPlan) -> Result<Bench<'a>> {
        let setup = setting.library.setup(plan, setting.corner)?;
        let netlist = setting.extracted.join(format!("{}.spice", plan.name));
        let ports = subckt_ports(&netlist, &plan.name)?;
        let inputs: Vec<String> = setup.pairs.iter().flat_map(|pair| [pair.pin.clone(), pair.complement.clone()]).collect();
        let outputs: Vec<String> = plan.outputs.keys().cloned().collect();
        for pin in inputs.iter().chain(&outputs) {
            if !ports.contains(pin) {
                bail!("{}: pin {pin} is not a port of {}", plan.name, netlist.display());
            }
        }
        if let Some(latch) = &plan.latch {
            if !inputs.contains(&latch.enable) || !inputs.contains(&latch.data) {
                bail!("{}: the latch's enable and data must be inputs of the legal pairs", plan.name);
            }
        }
        let biases = ports
            .iter()
            .filter(|port| !inputs.contains(port) && !outputs.contains(port) && !is_supply(port))
            .cloned()
            .collect();
        Ok(Bench { setting, setup, ports, inputs, outputs, biases, edge: Edge::new(&setting.library.waveform)? })
    }

    fn name(&self) -> &str {
        &self.setup.plan.name
    }

    /// The cell's deck; with `fanout`, its outputs also drive the inputs of the planned fanout cell
    fn deck(&self, fanout: bool) -> Result<String> {
        let corner = self.setting.corner;
        let library = self.setting.library;
        let mut lines = vec![format!("charlib {} at {}, {} V, {} C", self.name(), corner.name, corner.vdd, corner.temp)];
        lines.extend(corner.model_lines(&self.setting.kit.join("libs.tech/ngspice/models")));
        lines.push(format!(".temp {}", corner.temp));
        lines.push(format!(".param vdd={}", corner.vdd));
        for include in &library.includes {
            lines.push(format!(".include \"{}\"", include.display()));
        }
        lines.push(format!(".include \"{}\"", self.setting.extracted.join(format!("{}.spice", self.name())).display()));
        for other in &library.cells {
            if other != self.name() && self.setup.fixture.split_whitespace().any(|word| word.eq_ignore_ascii_case(other)) {
                lines.push(format!(".include \"{}\"", self.setting.extracted.join(format!("{other}.spice")).display()));
            }
        }
        lines.push("Vvcc VCC 0 {vdd}".into());
        lines.push("Vvee VEE 0 0".into());
        let nodes: Vec<String> = self
            .ports
            .iter()
            .map(|port| if self.biases.contains(port) { format!("{port}_dut") } else { port.clone() })
            .collect();
        lines.push(format!("Xdut {} {}", nodes.join(" "), self.name()));
        lines.extend(self.setup.fixture.lines().map(str::to_string));
        for bias in &self.biases {
            lines.push(format!("Vprobe_{bias} {bias}_dut {bias} pwl(0 0 1 0)"));
        }
        for pin in &self.inputs {
            let level = self.setup.levels[pin].1;
            lines.push(format!("V{pin} {pin} 0 pwl(0 {level} 1 {level})"));
        }
        for pin in &self.outputs {
            lines.push(format!("Cload_{pin} {pin} 0 1f"));
        }
        if fanout {
            lines.extend(self.fanout_lines()?);
        }
        lines.push(".option method=gear reltol=1e-4 seed=1".into());
        lines.push(".end".into());
        Ok(lines.join("\n") + "\n")
    }

    fn vectors(&self) -> Vec<String> {
        let mut vectors: Vec<String> = self.inputs.iter().chain(&self.outputs).map(|pin| format!("v({pin})")).collect();
        vectors.extend(self.inputs.iter().map(|pin| format!("i(v{pin})")));
        vectors.extend(self.biases.iter().map(|pin| format!("i(vprobe_{pin})")));
        vectors.push("i(vvcc)".into());
        vectors
    }

    fn column(&self, vector: &str) -> usize {
        self.vectors().iter().position(|known| known == vector).expect("a vector of the bench")
    }

    fn voltage(&self, pin: &str, value: bool) -> f64 {
        let (low, high) = self.setup.levels[pin];
        if value {
            high
        } else {
            low
        }
    }

    fn pwl(&self, pin: &str, drive: &Drive, complement: bool) -> Vec<(f64, f64)> {
        let level = |value: bool| self.voltage(pin, value ^ complement);
        let mut points = vec![(0.0, level(drive.initial))];
        let mut value = drive.initial;
        for &(middle, next, slew) in &drive.events {
            if next != value {
                points.extend(self.edge.pwl(level(value), level(next), middle, slew));
                value = next;
            }
        }
        points.push((1.0, level(value)));
        points
    }

    /// The extracted fanout cell and its instance: each output of this cell on the input that the
    /// plan names, the fanout's own outputs on the second table load, its supplies and biases on
    /// the fixture's nodes of the same names
    fn fanout_lines(&self) -> Result<Vec<String>> {
        let plan = self.setting.plan;
        let fanout = self.setup.plan.fanout.as_ref().with_context(|| format!("{} has no fanout", self.name()))?;
        let target = plan.cell(&fanout.cell).with_context(|| format!("the fanout {} is not planned", fanout.cell))?;
        let netlist = self.setting.extracted.join(format!("{}.spice", fanout.cell));
        let ports = subckt_ports(&netlist, &fanout.cell)?;
        let mut lines = Vec::new();
        if !self.setup.fixture.split_whitespace().any(|word| word.eq_ignore_ascii_case(&fanout.cell)) {
            lines.push(format!(".include \"{}\"", netlist.display()));
        }
        let mut nodes = Vec::new();
        for port in &ports {
            let node = if let Some((output, _)) = fanout.pins.iter().find(|(_, input)| *input == port) {
                output.clone()
            } else if target.outputs.contains_key(port) {
                lines.push(format!("Cfanout_{port} fanout_{port} 0 {}f", plan.loads_ff[1]));
                format!("fanout_{port}")
            } else if is_supply(port) || self.biases.contains(port) {
                port.clone()
            } else {
                bail!("{}: port {port} of the fanout {} is neither driven, an output, a supply nor a bias", self.name(), fanout.cell);
            };
            nodes.push(node);
        }
        for input in fanout.pins.values() {
            if !ports.contains(input) {
                bail!("{}: {input} is not a port of the fanout {}", self.name(), fanout.cell);
            }
        }
        lines.push(format!("Xfanout {} {}", nodes.join(" "), fanout.cell));
        Ok(lines)
    }

    fn start(&self, job: &str) -> Result<Session> {
        self.start_deck(job, false)
    }

    fn start_deck(&self, job: &str, fanout: bool) -> Result<Session> {
        let folder = self.setting.work.join(self.name()).join(job);
        let _ = std::fs::remove_dir_all(&folder);
        Session::start(&folder, &self.deck(fanout)?, &spiceinit(&self.setting.kit)?)
    }

    /// One transient with every source and load set anew
    fn run(&self, session: &mut Session, stimulus: &Stimulus) -> Result<Run> {
        let mut commands = Vec::new();
        for pair in &self.setup.pairs {
            let drive = stimulus.drives.get(&pair.pin).with_context(|| format!("no drive for {}", pair.pin))?;
            commands.push(format!("alter @v{}[pwl] = {}", pair.pin, pwl_text(&self.pwl(&pair.pin, drive, false))));
            commands.push(format!("alter @v{}[pwl] = {}", pair.complement, pwl_text(&self.pwl(&pair.complement, drive, true))));
        }
        for bias in &self.biases {
            let points = match &stimulus.bias_step {
                Some((pin, middle)) if pin == bias => self.edge.pwl(0.0, BIAS_STEP, *middle, 20.0 * PS),
                _ => vec![(0.0, 0.0)],
            };
            let mut points = points;
            if points[0].0 > 0.0 {
                points.insert(0, (0.0, 0.0));
            }
            points.push((1.0, points[points.len() - 1].1));
            commands.push(format!("alter @vprobe_{bias}[pwl] = {}", pwl_text(&points)));
        }
        for pin in &self.outputs {
            commands.push(format!("alter cload_{pin} = {:e}", stimulus.load));
        }
        let file = "run.txt";
        let _ = std::fs::remove_file(session.folder().join(file));
        commands.push(format!("tran {:e} {:e} 0 {:e}", stimulus.step, stimulus.stop, stimulus.step));
        commands.push(format!("wrdata {file} {}", self.vectors().join(" ")));
        commands.push("destroy all".into());
        session.send(&commands)?;
        let path = session.folder().join(file);
        let run = Run::read(&path, self.vectors().len())?;
        if run.time[run.time.len() - 1] < stimulus.stop * 0.999 {
            bail!("{}: the run stopped at {:e} s of {:e}", self.name(), run.time[run.time.len() - 1], stimulus.stop);
        }
        let _ = std::fs::remove_file(path);
        Ok(run)
    }

    fn pair_of(&self, pin: &str) -> &Pair {
        self.setup.pairs.iter().find(|pair| pair.pin == pin || pair.complement == pin).expect("a pin of a pair")
    }

    /// Drives for a state, reached from the latch's transparent phase when the cell is a latch
    fn drives_for(&self, before: &State) -> BTreeMap<String, Drive> {
        let mut drives = BTreeMap::new();
        for pair in &self.setup.pairs {
            let value = before[&pair.pin];
            let drive = match &self.setup.plan.latch {
                Some(latch) if latch.enable == pair.pin && !value => Drive::steady(true).then(PREAMBLE_EDGE, false, PREAMBLE_SLEW),
                Some(latch) if latch.enable == pair.complement && value => Drive::steady(false).then(PREAMBLE_EDGE, true, PREAMBLE_SLEW),
                _ => Drive::steady(value),
            };
            drives.insert(pair.pin.clone(), drive);
        }
        drives
    }

    /// An output's value in a state; a latch output is only defined while the latch is transparent
    fn output_value(&self, output: &str, state: &State) -> Result<Option<bool>> {
        let function = Expr::parse(&self.setup.plan.outputs[output])?;
        let mut values = state.clone();
        if let Some(latch) = &self.setup.plan.latch {
            if !state[&latch.enable] {
                return Ok(None);
            }
            values.insert("IQ".into(), state[&latch.data]);
            values.insert("IQN".into(), !state[&latch.data]);
        }
        Ok(Some(function.eval(&values)?))
    }

    /// Energy that VCC gives beyond its steady current while an edge passes
    fn supply_energy(&self, run: &Run, middle: f64, slew: f64) -> f64 {
        let current = run.trace(self.column("i(vvcc)"));
        let start = middle - self.edge.to_middle(slew) - 5.0 * PS;
        -self.setting.corner.vdd * current.charge(start, start + self.edge.duration(slew) + ENERGY_WINDOW)
    }

    /// Charge that an input takes beyond its base current while its own edge passes, over the swing
    fn input_capacitance(&self, run: &Run, pin: &str, middle: f64, slew: f64) -> f64 {
        let (low, high) = self.setup.levels[pin];
        let start = middle - self.edge.to_middle(slew) - 5.0 * PS;
        let charge = run.trace(self.column(&format!("i(v{pin})"))).charge(start, start + self.edge.duration(slew) + CHARGE_WINDOW);
        charge.abs() / (high - low)
    }
}

fn is_supply(port: &str) -> bool {
    ["VCC", "VEE"].iter().any(|supply| port.eq_ignore_ascii_case(supply))
}

/// Delay, transition and energy tables of one pair switching at `edge`, over the whole grid. Each
/// delay is taken from both pins of the pair, each from the middle of its own levels, because an
/// enable pin crosses its middle once before the measured edge too. `stimulus` builds the run for
/// a slew and a load, with the pair's edge in the middle at `edge`.
fn switch_tables(
    bench: &Bench,
    session: &mut Session,
    pair: &Pair,
    pair_rises: bool,
    edge: f64,
    changed: &[(String, bool)],
    kind: impl Fn(bool) -> ArcKind,
    mut stimulus: impl FnMut(f64, f64) -> Stimulus,
) -> Result<Vec<Measured>> {
    if changed.is_empty() {
        bail!("{}: no output follows {}", bench.name(), pair.pin);
    }
    let plan = bench.setting.plan;
    let empty = || Table::filled(&plan.slews_ps, &plan.loads_ff, f64::NAN);
    let rises = |pin: &String| (*pin == pair.pin) == pair_rises;
    let mut delays: BTreeMap<(String, String), Table> = BTreeMap::new();
    let mut transitions: BTreeMap<String, Table> = BTreeMap::new();
    let mut energies = Table::filled(&plan.slews_ps, &plan.loads_ff, 0.0);
    for (row, slew_ps) in plan.slews_ps.iter().enumerate() {
        for (column, load_ff) in plan.loads_ff.iter().enumerate() {
            let slew_time = slew_ps * PS;
            let run = bench.run(session, &stimulus(slew_time, load_ff * FF))?;
            let after = edge - bench.edge.duration(slew_time);
            let at = || format!("{}: at {slew_ps} ps and {load_ff} fF", bench.name());
            for (output, _) in changed {
                let output_trace = run.trace(bench.column(&format!("v({output})")));
                let output_time = output_trace.share_crossing(0.5, after).with_context(|| format!("{}, {output} does not follow {}", at(), pair.pin))?;
                for pin in [&pair.pin, &pair.complement] {
                    let (low, high) = bench.setup.levels[pin];
                    let input_time = run
                        .trace(bench.column(&format!("v({pin})")))
                        .crossing(0.5 * (low + high), rises(pin), after)
                        .with_context(|| format!("{}, {pin} has no edge", at()))?;
                    delays.entry((pin.clone(), output.clone())).or_insert_with(empty).values[row][column] = output_time - input_time;
                }
                let measured = slew(output_trace, after).with_context(|| format!("{}, transition of {output}", at()))?;
                transitions.entry(output.clone()).or_insert_with(empty).values[row][column] = measured;
            }
            energies.values[row][column] = bench.supply_energy(&run, edge, slew_time) / changed.len() as f64;
        }
    }

    let mut found = Vec::new();
    for ((pin, output), table) in delays {
        let output_rises = changed.iter().any(|(name, rises)| *name == output && *rises);
        let input_rises = rises(&pin);
        found.push(Measured::Timing { kind: kind(input_rises), from: pin, to: output.clone(), output_rises, input_rises, delay: table, transition: transitions[&output].clone() });
    }
    for (output, rises) in changed {
        found.push(Measured::Energy { related: pair.pin.clone(), pin: output.clone(), output_rises: *rises, energy: energies.clone() });
    }
    Ok(found)
}

/// Tables of every arc from one pair, with the pair switching both ways in every side state that an output follows
fn pair_tables(bench: &Bench, pair: &Pair) -> Result<Vec<Measured>> {
    let others: Vec<&Pair> = bench.setup.pairs.iter().filter(|other| *other != pair).collect();
    let mut cases = Vec::new();
    for side in assignments(&others) {
        for value in [true, false] {
            let mut before = side.clone();
            before.insert(pair.pin.clone(), !value);
            before.insert(pair.complement.clone(), value);
            let mut after = side.clone();
            after.insert(pair.pin.clone(), value);
            after.insert(pair.complement.clone(), !value);
            let mut changed = Vec::new();
            for output in &bench.outputs {
                if let (Some(old), Some(new)) = (bench.output_value(output, &before)?, bench.output_value(output, &after)?) {
                    if old != new {
                        changed.push((output.clone(), new));
                    }
                }
            }
            if !changed.is_empty() {
                cases.push((before, value, changed));
            }
        }
    }
    if cases.is_empty() {
        return Ok(Vec::new());
    }

    let mut session = bench.start(&format!("arcs_{}", pair.pin))?;
    let mut found = Vec::new();
    for (before, value, changed) in &cases {
        let stimulus = |slew_time: f64, load: f64| {
            let mut drives = bench.drives_for(before);
            let drive = drives.remove(&pair.pin).expect("a drive for the pair");
            drives.insert(pair.pin.clone(), drive.then(MAIN_EDGE, *value, slew_time));
            Stimulus { drives, bias_step: None, load, stop: MAIN_EDGE + bench.edge.duration(slew_time) + SETTLE, step: MAX_STEP }
        };
        found.extend(switch_tables(bench, &mut session, pair, *value, MAIN_EDGE, changed, |_| ArcKind::Combinational, stimulus)?);
    }
    session.finish()?;
    Ok(found)
}

/// The latch's enable and data pairs, with the pair value that makes each pin true
struct LatchPins {
    enable: Pair,
    data: Pair,
    enable_high: bool,
    data_true: bool,
    output: String,
}

impl LatchPins {
    fn of(bench: &Bench) -> Result<LatchPins> {
        let latch = bench.setup.plan.latch.as_ref().context("the cell is no latch")?;
        let output = bench.outputs.iter().find(|output| bench.setup.plan.outputs[*output] == "IQ").context("the latch has no output of function IQ")?;
        Ok(LatchPins {
            enable: bench.pair_of(&latch.enable).clone(),
            data: bench.pair_of(&latch.data).clone(),
            enable_high: bench.pair_of(&latch.enable).pin == latch.enable,
            data_true: bench.pair_of(&latch.data).pin == latch.data,
            output: output.clone(),
        })
    }

    /// Pair value of the enable pair for an open (transparent) or closed latch
    fn enable(&self, open: bool) -> bool {
        open == self.enable_high
    }

    /// Pair value of the data pair for a latch data value
    fn data(&self, value: bool) -> bool {
        value == self.data_true
    }

    fn drives(&self, bench: &Bench, enable: Drive, data: Drive) -> BTreeMap<String, Drive> {
        let mut drives: BTreeMap<String, Drive> = bench.setup.pairs.iter().map(|pair| (pair.pin.clone(), Drive::steady(false))).collect();
        drives.insert(self.enable.pin.clone(), enable);
        drives.insert(self.data.pin.clone(), data);
        drives
    }
}

// the opening edge of the enable arcs comes after the close and the data move, each settled
const ENABLE_CLOSE: f64 = 150.0 * PS;
const ENABLE_DATA: f64 = 300.0 * PS;
const ENABLE_OPEN: f64 = 700.0 * PS;

/// Clock-to-output tables of a latch: it closes on the old value, the data moves, and it opens
fn enable_tables(bench: &Bench) -> Result<Vec<Measured>> {
    let pins = LatchPins::of(bench)?;
    let mut session = bench.start("arcs_enable")?;
    let mut found = Vec::new();
    for captured in [true, false] {
        let mut open_old = State::new();
        for pair in &bench.setup.pairs {
            open_old.insert(pair.pin.clone(), false);
            open_old.insert(pair.complement.clone(), true);
        }
        open_old.insert(pins.enable.pin.clone(), pins.enable(true));
        open_old.insert(pins.enable.complement.clone(), !pins.enable(true));
        open_old.insert(pins.data.pin.clone(), pins.data(!captured));
        open_old.insert(pins.data.complement.clone(), !pins.data(!captured));
        let mut open_new = open_old.clone();
        open_new.insert(pins.data.pin.clone(), pins.data(captured));
        open_new.insert(pins.data.complement.clone(), !pins.data(captured));
        let mut changed = Vec::new();
        for output in &bench.outputs {
            let old = bench.output_value(output, &open_old)?.context("the latch must be transparent")?;
            let new = bench.output_value(output, &open_new)?.context("the latch must be transparent")?;
            if old != new {
                changed.push((output.clone(), new));
            }
        }

        let stimulus = |slew_time: f64, load: f64| {
            let enable = Drive::steady(pins.enable(true)).then(ENABLE_CLOSE, pins.enable(false), PREAMBLE_SLEW).then(ENABLE_OPEN, pins.enable(true), slew_time);
            let data = Drive::steady(pins.data(!captured)).then(ENABLE_DATA, pins.data(captured), PREAMBLE_SLEW);
            Stimulus { drives: pins.drives(bench, enable, data), bias_step: None, load, stop: ENABLE_OPEN + bench.edge.duration(slew_time) + SETTLE, step: MAX_STEP }
        };
        let kind = |rises: bool| if rises { ArcKind::RisingEdge } else { ArcKind::FallingEdge };
        found.extend(switch_tables(bench, &mut session, &pins.enable, pins.enable(true), ENABLE_OPEN, &changed, kind, stimulus)?);
    }
    session.finish()?;
    Ok(found)
}

/// Outcome of one try of a constraint search
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Outcome {
    Works,
    Disturbed,
}

/// Setup: the output must take the new data with under 10% push-out of its transparent delay.
/// Hold: the output may stray at most 10% of its swing toward the new data from a run in which the
/// data never moves, which carries the same feedthrough of the closing edge.
pub fn judge(check: Check, output: Trace, still: Option<Trace>, data_middle: f64, reference_delay: f64, held: f64, new: f64) -> Outcome {
    let swing = (new - held).abs();
    match check {
        Check::Setup => {
            if (output.last() - new).abs() > 0.25 * swing {
                return Outcome::Disturbed;
            }
            let middle = 0.5 * (held + new);
            let rising = new > held;
            let Some(first) = output.crossing(middle, rising, data_middle - 50.0 * PS) else { return Outcome::Disturbed };
            if output.crossing(middle, !rising, first).is_some() {
                return Outcome::Disturbed;
            }
            if first - data_middle > reference_delay * (1.0 + PUSH_OUT_LIMIT) {
                Outcome::Disturbed
            } else {
                Outcome::Works
            }
        }
        Check::Hold => {
            let Some(still) = still else { return Outcome::Disturbed };
            if (output.last() - still.last()).abs() > 0.25 * swing {
                return Outcome::Disturbed;
            }
            let sense = if new > held { 1.0 } else { -1.0 };
            let stray = output.time.iter().zip(output.values).map(|(time, value)| (value - still.at(*time)) * sense).fold(0.0, f64::max);
            if stray > GLITCH_LIMIT * swing {
                Outcome::Disturbed
            } else {
                Outcome::Works
            }
        }
    }
}

/// Least offset that works, by halving a bracket whose low end must fail and whose high end must work
pub fn bisect(low: f64, high: f64, steps: usize, mut works: impl FnMut(f64) -> Result<Outcome>) -> Result<f64> {
    if works(high)? != Outcome::Works {
        bail!("the cell does not work even at {:.1} ps", high / PS);
    }
    if works(low)? != Outcome::Disturbed {
        bail!("the cell still works at {:.1} ps, the low end of the search", low / PS);
    }
    let (mut low, mut high) = (low, high);
    for _ in 0..steps {
        let middle = 0.5 * (low + high);
        match works(middle)? {
            Outcome::Works => high = middle,
            Outcome::Disturbed => low = middle,
        }
    }
    Ok(high)
}

/// The load on every output, in fF, at which a constraint is taken. A constraint table has no load
/// axis, and the latch's outputs are the nodes that its hold pair regenerates: more load makes it
/// slower to take new data, so setup grows with the load and hold shrinks. Each is taken at its
/// worst load of the rising grid: setup at the heaviest, which is the max_capacitance written for
/// the outputs, and hold at the lightest. A real input does not load the outputs as a capacitor
/// does, so setup is taken a second time with the plan's fanout cell on the outputs and their
/// load capacitors at 0 (`fanout`), and the Liberty gets the larger of the two runs.
fn constraint_load(check: Check, loads_ff: &[f64], fanout: bool) -> f64 {
    match (check, fanout) {
        (_, true) => 0.0,
        (Check::Setup, false) => loads_ff[loads_ff.len() - 1],
        (Check::Hold, false) => loads_ff[0],
    }
}

/// Setup or hold of the data pair against the closing edge, one table for one sense of the data
fn constraint_table(bench: &Bench, check: Check, data_rises: bool, fanout: bool) -> Result<Vec<Measured>> {
    let plan = bench.setting.plan;
    let pins = LatchPins::of(bench)?;
    let kind = if check == Check::Setup { "setup" } else { "hold" };
    let name = format!("{kind}_{}{}", if data_rises { "rise" } else { "fall" }, if fanout { "_fanout" } else { "" });
    let mut session = bench.start_deck(&name, fanout)?;
    let slews = &plan.constraint_slews_ps;
    let mut table = Table::filled(slews, slews, f64::NAN);
    let load = constraint_load(check, &plan.loads_ff, fanout) * FF;
    let stop = MAIN_EDGE + SEARCH_HIGH.max(-SEARCH_LOW) + SETTLE;

    for (row, enable_slew) in slews.iter().enumerate() {
        for (column, data_slew) in slews.iter().enumerate() {
            let enable_slew = enable_slew * PS;
            let data_slew = data_slew * PS;
            let step = MAX_STEP;
            let output = bench.column(&format!("v({})", pins.output));

            // the transparent latch gives the output's levels and its delay from the data
            let transparent = Stimulus {
                drives: pins.drives(bench, Drive::steady(pins.enable(true)), Drive::steady(pins.data(!data_rises)).then(MAIN_EDGE, pins.data(data_rises), data_slew)),
                bias_step: None,
                load,
                stop,
                step,
            };
            let run = bench.run(&mut session, &transparent)?;
            let trace = run.trace(output);
            let (held, new) = (trace.first(), trace.last());
            if (new - held).abs() < 0.1 || (new > held) != data_rises {
                bail!("{}: {} does not follow the data while the latch is open", bench.name(), pins.output);
            }
            let reference = trace.crossing(0.5 * (held + new), new > held, MAIN_EDGE - 50.0 * PS).context("no transparent delay")? - MAIN_EDGE;

            // the hold runs are compared with the latch closing on data that never moves
            let still_run = match check {
                Check::Setup => None,
                Check::Hold => {
                    let enable = Drive::steady(pins.enable(true)).then(MAIN_EDGE, pins.enable(false), enable_slew);
                    let stimulus = Stimulus { drives: pins.drives(bench, enable, Drive::steady(pins.data(!data_rises))), bias_step: None, load, stop, step: MAX_STEP };
                    Some(bench.run(&mut session, &stimulus)?)
                }
            };

            let result = bisect(SEARCH_LOW, SEARCH_HIGH, SEARCH_STEPS, |offset| {
                let (data_middle, close_middle) = match check {
                    Check::Setup => (MAIN_EDGE, MAIN_EDGE + offset),
                    Check::Hold => (MAIN_EDGE + offset, MAIN_EDGE),
                };
                let enable = Drive::steady(pins.enable(true)).then(close_middle, pins.enable(false), enable_slew);
                let data = Drive::steady(pins.data(!data_rises)).then(data_middle, pins.data(data_rises), data_slew);
                let stimulus = Stimulus { drives: pins.drives(bench, enable, data), bias_step: None, load, stop, step };
                let run = bench.run(&mut session, &stimulus)?;
                Ok(judge(check, run.trace(output), still_run.as_ref().map(|still| still.trace(output)), data_middle, reference, held, new))
            })
            .with_context(|| format!("{}: {name} at slews {} and {} ps", bench.name(), enable_slew / PS, data_slew / PS))?;
            table.values[row][column] = result;
        }
    }
    session.finish()?;
    let related = bench.setup.plan.latch.as_ref().expect("a latch").enable.clone();
    Ok(vec![
        Measured::Constraint { pin: pins.data.pin.clone(), related: related.clone(), check, pin_rises: pins.data(data_rises), table: table.clone() },
        Measured::Constraint { pin: pins.data.complement.clone(), related, check, pin_rises: !pins.data(data_rises), table },
    ])
}

/// Input capacitance as charge over swing in every side state, and each bias pin's over a small step
fn capacitances(bench: &Bench) -> Result<Vec<Measured>> {
    let plan = bench.setting.plan;
    let slew_time = plan.slews_ps[1.min(plan.slews_ps.len() - 1)] * PS;
    let mut session = bench.start("capacitance")?;
    let mut charges: BTreeMap<String, Vec<f64>> = BTreeMap::new();
    for pair in &bench.setup.pairs {
        let others: Vec<&Pair> = bench.setup.pairs.iter().filter(|other| *other != pair).collect();
        for side in assignments(&others) {
            for value in [true, false] {
                let mut before = side.clone();
                before.insert(pair.pin.clone(), !value);
                before.insert(pair.complement.clone(), value);
                let mut drives = bench.drives_for(&before);
                let drive = drives.remove(&pair.pin).expect("a drive for the pair");
                drives.insert(pair.pin.clone(), drive.then(MAIN_EDGE, value, slew_time));
                let stop = MAIN_EDGE + bench.edge.duration(slew_time) + SETTLE;
                let stimulus = Stimulus { drives, bias_step: None, load: plan.loads_ff[0] * FF, stop, step: MAX_STEP };
                let run = bench.run(&mut session, &stimulus)?;
                for pin in [&pair.pin, &pair.complement] {
                    charges.entry(pin.clone()).or_default().push(bench.input_capacitance(&run, pin, MAIN_EDGE, slew_time));
                }
            }
        }
    }
    let mut found = Vec::new();
    for (pin, values) in charges {
        found.push(Measured::Capacitance { pin, farads: mean(&values)? });
    }

    let first = assignments(&bench.setup.pairs.iter().collect::<Vec<_>>()).remove(0);
    for bias in &bench.biases {
        let stop = MAIN_EDGE + SETTLE;
        let stimulus = Stimulus { drives: bench.drives_for(&first), bias_step: Some((bias.clone(), MAIN_EDGE)), load: plan.loads_ff[0] * FF, stop, step: MAX_STEP };
        let run = bench.run(&mut session, &stimulus)?;
        let start = MAIN_EDGE - bench.edge.to_middle(20.0 * PS) - 5.0 * PS;
        let charge = run.trace(bench.column(&format!("i(vprobe_{bias})"))).charge(start, start + bench.edge.duration(20.0 * PS) + CHARGE_WINDOW);
        found.push(Measured::Capacitance { pin: bias.clone(), farads: charge.abs() / BIAS_STEP });
    }
    session.finish()?;
    Ok(found)
}

/// Power from VCC and the inputs in every legal state, after the cell has settled there
fn leakage(bench: &Bench) -> Result<Vec<Measured>> {
    let mut session = bench.start("leakage")?;
    let mut found = Vec::new();
    for state in assignments(&bench.setup.pairs.iter().collect::<Vec<_>>()) {
        let stop = MAIN_EDGE + SETTLE;
        let stimulus = Stimulus { drives: bench.drives_for(&state), bias_step: None, load: bench.setting.plan.loads_ff[0] * FF, stop, step: MAX_STEP };
        let run = bench.run(&mut session, &stimulus)?;
        let at = |vector: &str| run.trace(bench.column(vector)).last();
        let mut watts = -bench.setting.corner.vdd * at("i(vvcc)");
        for pin in &bench.inputs {
            watts -= at(&format!("v({pin})")) * at(&format!("i(v{pin})"));
        }
        if !(watts.is_finite() && watts > 0.0) {
            bail!("{}: the cell draws no power in state {}", bench.name(), when(&state));
        }
        found.push(Measured::Leakage { state: when(&state), watts });
    }
    session.finish()?;
    Ok(found)
}

type Job<'a> = Box<dyn FnOnce() -> Result<Vec<Measured>> + Send + 'a>;

/// Runs jobs on `workers` threads, each job an ngspice session of its own; the first error wins.
/// Gives the results and the seconds each job took.
fn run_jobs(jobs: Vec<(String, Job)>, workers: usize, label: &str) -> Result<(Vec<(String, Vec<Measured>)>, Vec<(String, f64)>)> {
    let total = jobs.len();
    let queue = Mutex::new(jobs.into_iter().enumerate().collect::<Vec<_>>());
    let results = Mutex::new(Vec::new());
    let done = AtomicUsize::new(0);
    let terminal = std::io::stderr().is_terminal();
    std::thread::scope(|scope| {
        for _ in 0..workers.max(1) {
            scope.spawn(|| loop {
                let next = queue.lock().unwrap().pop();
                let Some((index, (name, job))) = next else { break };
                let start = std::time::Instant::now();
                let result = job().with_context(|| format!("session {name}"));
                let failed = result.is_err();
                results.lock().unwrap().push((index, name, result, start.elapsed().as_secs_f64()));
                let count = done.fetch_add(1, Ordering::SeqCst) + 1;
                if terminal {
                    eprint!("\rcharlib: {label}: {count} of {total} sessions   ");
                }
                if failed {
                    queue.lock().unwrap().clear();
                }
            });
        }
    });
    if terminal {
        eprintln!();
    }
    let mut results = results.into_inner().unwrap();
    results.sort_by_key(|(index, _, _, _)| *index);
    let mut found = Vec::new();
    let mut seconds = Vec::new();
    for (_, name, result, time) in results {
        seconds.push((name.clone(), time));
        found.push((name, result?));
    }
    if found.len() != total {
        bail!("{label}: only {} of {total} sessions ran", found.len());
    }
    Ok((found, seconds))
}

/// Characterises every cell of the library at one corner; gives the cells and each session's seconds
pub fn characterise(setting: &Setting) -> Result<(Vec<CellResult>, Vec<(String, f64)>)> {
    let mut benches = Vec::new();
    for name in &setting.library.cells {
        if let Some(plan) = setting.plan.cell(name) {
            if !plan.outputs.is_empty() {
                benches.push(Bench::new(setting, plan)?);
            }
        }
    }
    for plan in &setting.plan.cells {
        if !setting.library.cells.contains(&plan.name) {
            bail!("{} is planned but not in [library] cells", plan.name);
        }
    }

    let mut jobs: Vec<(String, Job)> = Vec::new();
    for bench in &benches {
        let name = bench.name().to_string();
        for pair in &bench.setup.pairs {
            let is_enable = bench.setup.plan.latch.as_ref().is_some_and(|latch| latch.enable == pair.pin || latch.enable == pair.complement);
            if is_enable {
                jobs.push((format!("{name} enable"), Box::new(move || enable_tables(bench))));
            } else {
                jobs.push((format!("{name} {}", pair.pin), Box::new(move || pair_tables(bench, pair))));
            }
        }
        if bench.setup.plan.latch.is_some() {
            for check in [Check::Setup, Check::Hold] {
                for rises in [true, false] {
                    jobs.push((format!("{name} {check:?} {rises}"), Box::new(move || constraint_table(bench, check, rises, false))));
                    if check == Check::Setup && bench.setup.plan.fanout.is_some() {
                        jobs.push((format!("{name} {check:?} {rises} fanout"), Box::new(move || constraint_table(bench, check, rises, true))));
                    }
                }
            }
        }
        jobs.push((format!("{name} capacitance"), Box::new(move || capacitances(bench))));
        jobs.push((format!("{name} leakage"), Box::new(move || leakage(bench))));
    }
    let (measured, seconds) = run_jobs(jobs, setting.jobs, &setting.corner.name)?;

    let mut results = Vec::new();
    for name in &setting.library.cells {
        let lef = Macro::read(&setting.library.lef_files(name), name)?;
        let plan = setting.plan.cell(name);
        let bench = benches.iter().find(|bench| bench.name() == name);
        let figures: Vec<Measured> = measured.iter().filter(|(job, _)| job.split(' ').next() == Some(name)).flat_map(|(_, found)| found.clone()).collect();
        let mut result = assemble(&lef, plan, bench, figures)?;
        if bench.is_none() {
            let netlist = setting.extracted.join(format!("{name}.spice"));
            for pin in result.pins.iter_mut().filter(|pin| pin.direction == Direction::Input) {
                pin.capacitance = Some(wiring_capacitance(&netlist, &pin.name)?);
            }
        }
        results.push(result);
    }
    Ok((results, seconds))
}

fn assemble(lef: &Macro, plan: Option<&CellPlan>, bench: Option<&Bench>, figures: Vec<Measured>) -> Result<CellResult> {
    let name = lef.name.clone();
    let mut supplies = Vec::new();
    let mut pins = Vec::new();
    for pin in &lef.pins {
        match pin.usage.as_str() {
            "POWER" => supplies.push((pin.name.clone(), "primary_power".to_string())),
            "GROUND" => supplies.push((pin.name.clone(), "primary_ground".to_string())),
            _ => {
                let output = plan.is_some_and(|plan| plan.outputs.contains_key(&pin.name))
                    || plan.is_some_and(|plan| plan.drives.iter().any(|driven| *driven == pin.name));
                let complement = bench.and_then(|bench| {
                    bench.setup.pairs.iter().find_map(|pair| {
                        if pair.pin == pin.name {
                            Some(pair.complement.clone())
                        } else if pair.complement == pin.name {
                            Some(pair.pin.clone())
                        } else {
                            None
                        }
                    })
                });
                let capacitance = figures.iter().find_map(|figure| match figure {
                    Measured::Capacitance { pin: measured, farads } if *measured == pin.name => Some(*farads),
                    _ => None,
                });
                pins.push(PinResult {
                    name: pin.name.clone(),
                    direction: if output { Direction::Output } else { Direction::Input },
                    capacitance,
                    complement: if output { None } else { complement },
                    function: plan.and_then(|plan| plan.outputs.get(&pin.name).cloned()),
                });
            }
        }
    }
    if let Some(bench) = bench {
        for pin in bench.inputs.iter().chain(&bench.biases) {
            if !pins.iter().any(|known| known.name == *pin && known.capacitance.is_some()) {
                bail!("{name}: pin {pin} is not in the LEF or has no measured capacitance");
            }
        }
        for pin in &bench.outputs {
            if !pins.iter().any(|known| known.name == *pin) {
                bail!("{name}: output {pin} is not in the LEF");
            }
        }
    }

    // arcs: the slowest of every side state, both senses of the output
    let mut timing: BTreeMap<(String, String, ArcKind), Vec<(bool, bool, Table, Table)>> = BTreeMap::new();
    let mut energy: BTreeMap<(String, String), Vec<(bool, Table)>> = BTreeMap::new();
    let mut constraints: BTreeMap<(String, String, Check), Vec<(bool, Table)>> = BTreeMap::new();
    let mut leakage = Vec::new();
    for figure in figures {
        match figure {
            Measured::Timing { from, to, kind, output_rises, input_rises, delay, transition } => {
                timing.entry((from, to, kind)).or_default().push((output_rises, input_rises, delay, transition))
            }
            Measured::Energy { related, pin, output_rises, energy: table } => energy.entry((related, pin)).or_default().push((output_rises, table)),
            Measured::Constraint { pin, related, check, pin_rises, table } => constraints.entry((pin, related, check)).or_default().push((pin_rises, table)),
            Measured::Leakage { state, watts } => leakage.push((state, watts)),
            Measured::Capacitance { .. } => {}
        }
    }
    let pick = |items: &[(bool, Table)], rises: bool, what: &str| -> Result<Table> {
        let tables: Vec<Table> = items.iter().filter(|(sense, _)| *sense == rises).map(|(_, table)| table.clone()).collect();
        slowest(&tables).with_context(|| format!("{name}: {what}"))
    };
    let mut arcs = Vec::new();
    for ((from, to, kind), items) in timing {
        let delays: Vec<(bool, Table)> = items.iter().map(|(rises, _, delay, _)| (*rises, delay.clone())).collect();
        let transitions: Vec<(bool, Table)> = items.iter().map(|(rises, _, _, transition)| (*rises, transition.clone())).collect();
        let label = format!("{from} to {to}");
        arcs.push(Arc {
            positive: items.iter().any(|(output, input, _, _)| output == input),
            negative: items.iter().any(|(output, input, _, _)| output != input),
            cell_rise: pick(&delays, true, &format!("{label} rising"))?,
            cell_fall: pick(&delays, false, &format!("{label} falling"))?,
            rise_transition: pick(&transitions, true, &format!("{label} rising"))?,
            fall_transition: pick(&transitions, false, &format!("{label} falling"))?,
            from,
            to,
            kind,
        });
    }
    let mut powers = Vec::new();
    for ((related, pin), items) in energy {
        powers.push(Power { rise: pick(&items, true, &format!("energy of {pin}"))?, fall: pick(&items, false, &format!("energy of {pin}"))?, related, pin });
    }
    let mut constraint_list = Vec::new();
    for ((pin, related, check), items) in constraints {
        constraint_list.push(Constraint { rise: pick(&items, true, &format!("{check:?} of {pin}"))?, fall: pick(&items, false, &format!("{check:?} of {pin}"))?, pin, related, check });
    }
    if bench.is_some() && (arcs.is_empty() || leakage.is_empty()) {
        bail!("{name}: no arc or no leakage was measured");
    }
    Ok(CellResult {
        max_capacitance: bench.map(|bench| bench.setting.plan.loads_ff[bench.setting.plan.loads_ff.len() - 1] * FF),
        name,
        area: lef.area(),
        supplies,
        pins,
        latch: plan.and_then(|plan| plan.latch.clone()),
        arcs,
        powers,
        constraints: constraint_list,
        leakage,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn bisection_finds_the_edge_of_a_step() {
        let found = bisect(-100.0, 300.0, 12, |offset| Ok(if offset >= 17.3 { Outcome::Works } else { Outcome::Disturbed })).unwrap();
        assert!(found >= 17.3 && found < 17.3 + 0.1, "{found}");
    }

    #[test]
    fn a_bracket_that_does_not_hold_is_an_error() {
        assert!(bisect(-100.0, 300.0, 12, |_| Ok(Outcome::Works)).is_err());
        assert!(bisect(-100.0, 300.0, 12, |_| Ok(Outcome::Disturbed)).is_err());
        assert!(bisect(-100.0, 300.0, 12, |offset| if offset > 0.0 { Ok(Outcome::Works) } else { bail!("ngspice failed") }).is_err());
    }

    fn trace_of<'a>(time: &'a [f64], values: &'a [f64]) -> Trace<'a> {
        Trace { time, values }
    }

    #[test]
    fn setup_push_out_just_inside_and_just_past_the_limit() {
        // data at 0, reference delay 10 ps: the output may cross its middle up to 11 ps later
        let time = [-60e-12, 0.0, 10.9e-12, 11.0e-12, 11.2e-12, 300e-12];
        let inside = [3.2, 3.2, 3.06, 3.04, 2.9, 2.9];
        assert_eq!(judge(Check::Setup, trace_of(&time, &inside), None, 0.0, 10e-12, 3.2, 2.9), Outcome::Works);
        let past = [3.2, 3.2, 3.2, 3.06, 2.9, 2.9];
        assert_eq!(judge(Check::Setup, trace_of(&time, &past), None, 0.0, 10e-12, 3.2, 2.9), Outcome::Disturbed);
    }

    #[test]
    fn setup_refuses_a_wrong_value_and_a_glitch() {
        let time = [-60e-12, 0.0, 5e-12, 10e-12, 20e-12, 300e-12];
        let wrong = [3.2, 3.2, 3.1, 3.1, 3.2, 3.2];
        assert_eq!(judge(Check::Setup, trace_of(&time, &wrong), None, 0.0, 10e-12, 3.2, 2.9), Outcome::Disturbed);
        let glitch = [3.2, 3.2, 2.9, 3.1, 2.9, 2.9];
        assert_eq!(judge(Check::Setup, trace_of(&time, &glitch), None, 0.0, 10e-12, 3.2, 2.9), Outcome::Disturbed);
    }

    #[test]
    fn hold_stray_just_inside_and_just_past_the_limit() {
        // the still run carries a 50 mV feedthrough bump that the limit must not count
        let time = [0.0, 10e-12, 20e-12, 300e-12];
        let still = [3.2, 3.15, 3.2, 3.2];
        let inside = [3.2, 3.121, 3.2, 3.2];
        assert_eq!(judge(Check::Hold, trace_of(&time, &inside), Some(trace_of(&time, &still)), 0.0, 0.0, 3.2, 2.9), Outcome::Works);
        let past = [3.2, 3.119, 3.2, 3.2];
        assert_eq!(judge(Check::Hold, trace_of(&time, &past), Some(trace_of(&time, &still)), 0.0, 0.0, 3.2, 2.9), Outcome::Disturbed);
        let rising_still = [2.9, 2.95, 2.9, 2.9];
        let rising_inside = [2.9, 2.979, 2.9, 2.9];
        assert_eq!(judge(Check::Hold, trace_of(&time, &rising_inside), Some(trace_of(&time, &rising_still)), 0.0, 0.0, 2.9, 3.2), Outcome::Works);
        let lost = [3.2, 3.2, 3.0, 2.9];
        assert_eq!(judge(Check::Hold, trace_of(&time, &lost), Some(trace_of(&time, &still)), 0.0, 0.0, 3.2, 2.9), Outcome::Disturbed);
        assert_eq!(judge(Check::Hold, trace_of(&time, &inside), None, 0.0, 0.0, 3.2, 2.9), Outcome::Disturbed);
    }

    #[test]
    fn setup_is_taken_at_the_heaviest_load_and_hold_at_the_lightest() {
        let loads = [2.0, 8.0, 16.0, 30.0];
        assert_eq!(constraint_load(Check::Setup, &loads, false), 30.0);
        assert_eq!(constraint_load(Check::Hold, &loads, false), 2.0);
        assert_eq!(constraint_load(Check::Setup, &loads, true), 0.0);
    }

    #[test]
    fn wiring_capacitance_sums_the_capacitors_on_a_net() {
        let folder = std::env::temp_dir().join(format!("charlib-wiring-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("fill.spice");
        std::fs::write(&path, ".subckt cml_fill VB VCC VEE\nCw0 VB VEE 7.17e-18\nCw1 vee vb 1.6f\nCw2 VCC VEE 2.9e-16\n.ends\n").unwrap();
        assert!((wiring_capacitance(&path, "VB").unwrap() - 1.60717e-15).abs() < 1e-21);
        std::fs::write(&path, ".subckt cml_fill VB VCC VEE\nCw0 VB VEE lots\n.ends\n").unwrap();
        assert!(wiring_capacitance(&path, "VB").is_err());
    }

    #[test]
    fn a_netlist_without_the_subcircuit_is_refused() {
        let folder = std::env::temp_dir().join(format!("charlib-ports-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("cell.spice");
        std::fs::write(&path, "* cell\n.subckt cml_x A A_N Y Y_N VB VCC VEE\nR1 A Y 1k\n.ends\n").unwrap();
        assert_eq!(subckt_ports(&path, "cml_x").unwrap().len(), 7);
        assert!(subckt_ports(&path, "cml_y").is_err());
        std::fs::write(&path, "* cut\n.subckt cml_x A A_N Y Y_N VB VCC VEE\nR1 A Y 1k\n").unwrap();
        assert!(subckt_ports(&path, "cml_x").is_err());
        assert!(subckt_ports(&folder.join("missing.spice"), "cml_x").is_err());
    }
}
