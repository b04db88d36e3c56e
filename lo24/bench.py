# ------------------------------------------------------------------------------
# bench.py  Whole-LO deck head for the command benches
# ------------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

from lo24.netlist import devices, read_subcircuits

ROOT = Path(__file__).resolve().parents[1]

# The LO as the decks instantiate it; the PLL input models are the bench's load
LO = ("xlo", ["vcc", "0", "vt", "band", "enable", "iref", "vco_p", "vco_n", "div_p", "div_n", "divq_p", "divq_n"],
      "lo24")

HEAD = """* {title}
.include {header}
.include {netlist}
.include {root}/spice/lo24.spice
.include {root}/benches/pll_input.spice
.include {root}/benches/lo_input.spice
.include {root}/benches/loop_filter.spice

* supplies of the LO, its reference and the loads
vcc     vcc      0 {supply}
vref    vrefsup  0 {supply}
iref    vrefsup  iref {reference}
rref    vrefsup  iref 10meg
vpll    vccpll   0 {supply}
vpllq   vccpllq  0 {supply}
vlo     vcclo    0 {supply}

* controls through 1 kOhm, vtune through the PLL loop filter
venable en_src   0 {enable}
renable en_src   enable 1k
vband   band_src 0 {band_volts}
rband   band_src band 1k
vtune   tune_src 0 dc {vtune} ac 1
xfilter tune_src vt 0 loop_filter noisy={tune_noisy}

xlo    vcc 0 vt band enable iref vco_p vco_n div_p div_n divq_p divq_n lo24
xpll   vccpll  0 div_p  div_n  pll_input
xpll_q vccpllq 0 divq_p divq_n pll_input
xload  vcclo   0 vco_p  vco_n  lo_input
"""


# Thin-oxide devices, whose gate voltage row lv_oxide bounds
LV_MOS = ("sg13_lv_nmos", "sg13_lv_pmos")

# Bench reference into iref
REFERENCE = "100u"

# Transient of a command bench, written to NAME.txt with every saved vector
TRANSIENT = """
.options method=gear maxord=2
.save {saves}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {t_stop}
wrdata {name}.txt {saves}
.endc
.end
"""


class BenchError(Exception):
    pass


def tank_inductance():
    """Differential inductance of the lumped tank model, the sum of its halves."""
    text = (ROOT / "spice/lo24_ind.spice").read_text()
    halves = re.findall(r"(?im)^l\w*\s+\S+\s+\S+\s+([\d.]+)p\s*$", text)
    if len(halves) != 2:
        raise BenchError("spice/lo24_ind.spice does not hold two inductor halves in pH")
    return sum(float(value) for value in halves) * 1e-12


class Conditions:
    """What signoff tells a command bench through its environment."""

    def __init__(self, environment=os.environ):
        try:
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.header = environment["SIGNOFF_HEADER"]
            self.netlist = environment["SIGNOFF_NETLIST"]
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.temp = float(environment["SIGNOFF_TEMP"])
            self.band = int(float(environment.get("SIGNOFF_BAND", "0")))
            self.vtune = float(environment.get("SIGNOFF_VTUNE", "1.25"))
        except (KeyError, ValueError) as error:
            raise BenchError(f"signoff environment incomplete: {error}") from error

    def head(self, title, enable=None, band=None, vtune=None, quiet_tune=False, supply=None, reference=REFERENCE):
        """Deck head; quiet_tune makes the loop filter's resistors noiseless.

        supply is the source of every rail, vdd when not given. Enable and a
        band of 1 follow it through their resistors unless enable is given.
        reference is the current source into iref.
        """
        band = self.band if band is None else band
        supply = self.vdd if supply is None else supply
        return HEAD.format(title=title, header=self.header, netlist=self.netlist, root=ROOT, supply=supply,
                           reference=reference,
                           enable=enable or supply, band_volts=supply if band else 0,
                           vtune=self.vtune if vtune is None else vtune, tune_noisy=0 if quiet_tune else 1)

    def devices(self, models):
        """Instances of these models inside the LO, with ngspice node names."""
        cells = read_subcircuits([self.netlist, ROOT / "spice/lo24.spice"])
        return devices(cells, [LO], models)


def run_ngspice(folder, name, text):
    """Run one deck in the bench folder; an error line or exit code raises."""
    return run_ngspice_all(folder, {name: text})[name]


def run_ngspice_all(folder, decks):
    """Run several decks at once, one ngspice each; any failure raises after all have ended."""
    jobs = {}
    for name, text in decks.items():
        (folder / f"{name}.sp").write_text(text)
        jobs[name] = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, text=True,
                                      stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    printed, failed = {}, []
    for name, job in jobs.items():
        output, _ = job.communicate()
        (folder / f"{name}.log").write_text(output)
        printed[name] = output
        if job.returncode != 0 or re.search(r"(?m)^\s*Error", output):
            failed.append(name)
    if failed:
        raise BenchError(f"ngspice failed in {', '.join(failed)}; see their logs")
    return printed


def transient(name, saves, t_stop):
    """Deck tail of a 1 ps Gear transient that writes the saved vectors to NAME.txt."""
    return TRANSIENT.format(name=name, saves=saves, t_stop=t_stop)


def printed(path, names):
    """Figures that a bench printed as 'name = number' lines; each name must be there."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: log is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in names:
            try:
                found[words[0]] = float(words[2])
            except ValueError:
                raise BenchError(f"{path}: {words[0]} is {words[2][:40]!r}, not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)} printed")
    return found
