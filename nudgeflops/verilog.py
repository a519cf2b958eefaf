"""Icarus Verilog runs of the cells' Verilog models on the same vectors as the SPICE benches."""
from __future__ import annotations

import subprocess
from pathlib import Path

from . import tech


class VerilogError(RuntimeError):
    pass


def run_events(model: Path, cell: str, inputs: list[str], outputs: list[str],
               events: list[tuple[int, str, str, int]], workdir: Path,
               params: dict[str, float] | None = None) -> list[dict[str, int]]:
    """Simulate the model on a list of (time_ps, "set", pin, value) and (time_ps, "sample", "", 0)
    events; each sample is {output: 0, 1 or -1 for x/z}. ``params`` overrides the model's
    parameters (a flag window's corner values)."""
    iverilog, vvp = tech.require_tool("iverilog"), tech.require_tool("vvp")
    workdir.mkdir(parents=True, exist_ok=True)
    lines, now = [], 0
    for t, kind, pin, value in sorted(events, key=lambda e: (e[0], e[1] != "set")):
        if t > now:
            lines.append(f"        #{t - now};")
            now = t
        if kind == "set":
            lines.append(f"        {pin.lower()}_r = 1'b{value};")
        else:
            fmt = " ".join("%b" for _ in outputs)
            args = ", ".join(o.lower() + "_w" for o in outputs)
            lines.append(f'        $display("SAMPLE {fmt}", {args});')
    conns = ", ".join([f".{p}({p.lower()}_r)" for p in inputs] + [f".{o}({o.lower()}_w)" for o in outputs])
    tb = workdir / "tb.v"
    tb.write_text(f"""`timescale 1ps / 1ps
module tb;
    reg {", ".join(p.lower() + "_r" for p in inputs)};
    wire {", ".join(o.lower() + "_w" for o in outputs)};
    {cell} dut ({conns});
{"".join(f"    defparam dut.{k} = {v};{chr(10)}" for k, v in (params or {}).items())}    initial begin
{chr(10).join(lines)}
        $finish;
    end
endmodule
""")
    sim = workdir / "tb.vvp"
    sim.unlink(missing_ok=True)   # only what this run compiles is run
    comp = tech.run_tool([iverilog, "-g2012", "-o", str(sim), str(tb), str(model)], 300,
                         capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if comp.returncode != 0:
        raise VerilogError(f"iverilog failed on {model}: {comp.stderr.strip()[:300]}")
    run = tech.run_tool([vvp, "-n", str(sim)], 300, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    samples = []
    for line in run.stdout.splitlines():
        if line.startswith("SAMPLE"):
            vals = line.split()[1:]
            samples.append({o: int(v) if v in "01" else -1 for o, v in zip(outputs, vals)})
    expected = sum(1 for e in events if e[1] == "sample")
    if len(samples) != expected:
        raise VerilogError(f"{cell}: the model gave {len(samples)} samples for {expected} strobes")
    return samples


def compile_check(models: list[Path], workdir: Path) -> None:
    """The library's Verilog compiles as a whole (every module, specify blocks included)."""
    iverilog = tech.require_tool("iverilog")
    workdir.mkdir(parents=True, exist_ok=True)
    comp = tech.run_tool([iverilog, "-g2012", "-o", str(workdir / "lib.vvp")] + [str(m) for m in models], 300,
                         capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if comp.returncode != 0:
        raise VerilogError(f"iverilog rejects the library: {comp.stderr.strip()[:300]}")
