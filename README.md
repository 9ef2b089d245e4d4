# gatewear

gatewear characterises the ASAP7 sequential cells and takes NBTI into account.
It drives ngspice 45 with the kit's BSIM-CMG models and writes Liberty for the
fresh library and for the aged one, in which every PMOS carries its own NBTI
threshold shift. Its ageing model is "A Novel Gate-Level NBTI Delay Degradation
Model with Stacking Effect" by Luo et al., PATMOS 2007.

## Set-up

Two commands do all the set-up on a fresh machine. The first installs what
gatewear uses and runs the main job, the TT characterisation of the default
cells:

    apt-get update && apt-get install -y tcl8.6 tcl-thread tcllib tcllib-critcl make coreutils gzip gnuplot-nox && bin/gatewear char -cells cells/sample.txt -corner TT -out lib/fresh

The second installs the same packages and passes the tests:

    .ci/run

`.ci/run` calls the test command `tests/run`, which runs the unit tests, the
TT characterisation of the cells in cells/ci.txt (the five sample cells whole
and a fixed part of every other cell), `gatewear stats` with its budget of 4.5
runs a search, `gatewear check`, hand-written decks for one DHLx2 and one
DFFLQx4 setup point and for one ICGx2 setup and one ICGx2 hold point, `gatewear stress`
with its hand-written check, `gatewear age` with the same stats and check on
the aged library, its gate-level fit and the fit's check on unseen points,
hand-written decks for one aged arc, one fitted pair and one NOR2xp33 arc,
the fit histograms (gnuplot), the Yosys mapping of a small design onto the
fresh and aged flop and gate libraries and of a design with enable flops onto
the clock-gate library beside them (checked in Icarus Verilog), `gatewear derate`
with the path checks of the flop-to-flop, the mixed and the chain design against OpenSTA
and ngspice, and signoff on
signoff/ci.toml, signoff/ci_icg.toml and signoff/ci_aged.toml. It prints the
minutes of each step and ends with a line `N passed, N failed`.

The machine also needs ngspice, sta (OpenSTA), yosys, iverilog and signoff on PATH, and
$PDK_ROOT (the ASAP7 kit) and $FLOW_HOME (the ASAP7 platform files) set.
`tcllib-critcl` gives a compiled sha256, because the pure Tcl one is slow.
A cell list names one cell a line. A name followed by braced table names
(`DFFLQx4_ASAP7_75t_R {CLK to Q} {setup_falling rise}`) asks for that part of
the cell only, which is how CI keeps the cells beyond the sample within its
time. `char` writes lib/fresh/tt/CELL.lib and up to three merged libraries
beside them, each only when it has cells. lib/fresh/tt/gatewear_tt.lib holds the
flops and latches. The gates INVx1, NOR2xp33 and BUFx2 keep the kit's cell names,
so they sit in a library of their own, lib/fresh/tt/gatewear_path_tt.lib, and a
user can read our flops beside another library's gates without a cell name
defined twice. The clock gate ICGx2 has lib/fresh/tt/gatewear_icg_tt.lib to
itself, because signoff judges its holds in configurations of their own
(signoff/ci_icg.toml, fresh_icg.toml and aged_icg.toml). `make merge` remakes
the merged libraries of a folder from the cells it is given.
Beside them, CELL.result holds the tables and run counts, and CELL.cases the
table of every constraint case on its own (a DFFHQNx1 hold point has two
cases), from which `check` and the aged search start. Build files go to build/.
A constraint or pulse case whose stored value is written by a prefix runs that
prefix once, saves every node voltage at its end (build/states), and starts
each of its probes there with `.ic` cards, so a probe simulates only its own
window.

The NBTI shifts of the sample cells after ten years, and the aged library:

    bin/gatewear stress -cells cells/sample.txt -sp "D 0.5 CLK 0.5 A 0.5 B 0.5" -years 10 -out lib/stress/shifts.tcl
    bin/gatewear age -lib lib/fresh -shifts lib/stress/shifts.tcl -out lib/aged10y -cells cells/sample.txt

A value in braces may be typed as the shell passes it, so the stress command
of one cell runs as

    bin/gatewear stress -cell DHLx2_ASAP7_75t_R -sp {D 0.5 CLK 0.5} -years 10

which writes shifts.tcl and shifts_report.md in the current folder. An
unclosed brace stops the command, naming the option, and `-help` or `--help`
after a command prints its usage line.

The late derates for OpenSTA, a `set_timing_derate` line per cell and input edge,
in one SDC file per merged library (lib/age10y.sdc for the flops and latches,
lib/age10y_path.sdc for the gates, lib/age10y_icg.sdc for the clock gate):

    bin/gatewear derate -fresh lib/fresh -aged lib/aged10y -sdc lib/age10y.sdc -cells cells/sample.txt

For a bound fitted to one design, run sta/report_arcs.tcl in OpenSTA on the
design with the fresh libraries and give its report with `-design REPORT`
(see the note "Derates and path checks").

Our libraries replace the kit's libraries of the same cells, and the two are
never read into one OpenSTA run. OpenSTA links an instance to the library
that was read first and times it with the tables of the library read last,
and it does not stop on the double definition. It warns only for the flops.
With the kit's libraries read first, our derate lines then match no instance
and the design is timed with tables from both sides. To use our flops with
the kit's gates, read `gatewear_tt.lib` with the kit's SIMPLE and INVBUF
libraries and leave out the kit's SEQ library and `gatewear_path_tt.lib`.

Without `-cells`, `age` and `derate` take every cell of the fresh library.
The whole library (cells/library.txt) is built fresh and aged at TT, checked
and signed off with signoff/fresh.toml and signoff/aged.toml, and the clock
gate with signoff/fresh_icg.toml and signoff/aged_icg.toml, by

    make library

`age` writes the aged netlists to build/aged/tt/CELL.sp, which signoff/ci_aged.toml
simulates, and lib/aged10y/tt in the same form as lib/fresh/tt, with a report of
the increase of every table (age_report.md). It also fits the paper's gate-level
delay form per PMOS (fit_table.txt) and checks it at points and shift sets the
fit never saw (fit_report.md); `-unseen "FILE ..."` adds shift sets to that check,
as tests/run does with the 5-year, 20-year and D 0.9 sets. A set file may also
name points of its own (`point CELL RELATED PIN SLEW LOAD`, in ps and fF), and is
then run on those cells and arcs at those points only. `make library` adds the two
uneven DFFLQx4 sets of tests/cases/fit this way.

| command | what it does |
|---|---|
| `gatewear char` | characterises the cells at one corner and writes Liberty |
| `gatewear check` | our own constraint check: direct bisections that run the full prefix, within 2 ps |
| `gatewear stats` | runs a search per constraint and pulse table, from the results `char` wrote; `-max` fails above a budget |
| `gatewear merge` | merges cell Liberty files into one library, or a folder's cells into its merged libraries (`make merge`) |
| `gatewear stress` | per-PMOS NBTI threshold shifts from one operating point per input state |
| `gatewear age` | the aged netlists, the aged library and the gate-level g/h fit from the fresh library and the shifts |
| `gatewear derate` | OpenSTA late derates per cell and input edge (SDC) from the fresh and aged libraries, optionally at one design's points |
| `gatewear compare` | compares two library folders table by table (`-before lib/fresh -after OTHER`) and fails where a constraint moved by more than 0.25 ps, a delay or transition by more than both 0.25 ps and 0.5 %, or a pin capacitance by more than 0.5 % |

## Signoff

The project needs the `signoff` tool (`signoff help`). Its last line decides:

- Only `SIGNOFF PASS` means the library is signed off.
- `SIGNOFF OPEN` means every open item is listed in signoff/pending.

The limits files in signoff/ are exact copies of the locked ones. Do not edit them.

## Layout

| folder | holds |
|---|---|
| bin | the `gatewear` command |
| tcl | the Tcl package behind it |
| cells | cell lists and the set-up for each cell |
| templates | SPICE deck templates |
| signoff | signoff configurations, locked limits, pending items |
| samples | committed Liberty that signoff compares with a rebuild |
| doc | design notes |
| tests/unit | unit tests (`tclsh tests/unit/all.tcl`) |
| tests/cases | input files for the unit tests |
| tests/fixtures | fixed inputs for the tests |
| tests/faults | faults planted to prove the checks catch them |
