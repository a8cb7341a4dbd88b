from .ngspice import SimulationError, read_wrdata, run_deck


def mirror_deck(reference, output, runs, seed):
    def instance(name, drain, size):
        return f"{name} {drain} g 0 0 {size.model} w={size.w_um:.4f}u l={size.l_um:g}u ng={size.ng}"
    return f"""* {output.model} mirror output against its reference, {runs} mismatch samples
.lib cornerMOSlv.lib {output.section}_mismatch
.option temp={output.temp_c:g} tnom=27
Vdd vdd 0 1.2
Iref vdd g {reference.id_a:.6e}
{instance("XM1", "g", reference)}
Ehold hold 0 g 0 1
Vsense hold d 0
{instance("XM2", "d", output)}
.control
set num_threads=1
setseed {seed}
* The netlist was parsed, and its agauss values drawn, before setseed ran.
* Reset once so the first sample comes from the seed as well.
reset
let ratio = vector({runs})
let run = 0
repeat {runs}
  op
  let const.ratio[const.run] = i(Vsense) / {output.id_a:.6e}
  let const.run = const.run + 1
  reset
end
setplot const
let sample = vector({runs})
setscale sample
wrdata mirror.txt ratio
.endc
.end
"""


def read_samples(path, runs):
    index, (values,) = read_wrdata(path, 1)
    if len(index) != runs or any(index != range(runs)):
        raise SimulationError(f"{path} holds {len(index)} samples, not {runs}")
    if len(set(values.tolist())) != runs:
        raise SimulationError(f"{path}: samples repeat, so agauss was not drawn again")
    return values


def mirror_monte_carlo(reference, output, run_dir, runs=40, seed=12):
    """Iout / (its design current) - 1 of every sample, the output's drain held at the reference's gate."""
    if (reference.model, reference.section, reference.temp_c) != (output.model, output.section, output.temp_c):
        raise SimulationError("reference and output must share model, section and temperature")
    folder = run_deck(mirror_deck(reference, output, runs, seed), run_dir)
    return read_samples(folder / "mirror.txt", runs) - 1.0
