"""Icarus Verilog runs of the cells' Verilog models on the same vectors as the SPICE benches."""
from __future__ import annotations

import subprocess
from pathlib import Path

from . import tech


class VerilogError(RuntimeError):
    pass


def run_vectors(model: Path, cell: str, in_pin: str, out_pin: str, bits: list[int],
                period_ps: int, strobe_ps: int, workdir: Path) -> list[int]:
    """Drive ``in_pin`` with one bit per period and sample ``out_pin`` strobe_ps later."""
    iverilog, vvp = tech.require_tool("iverilog"), tech.require_tool("vvp")
    workdir.mkdir(parents=True, exist_ok=True)
    vec = workdir / "vectors.txt"
    vec.write_text("".join(f"{b}\n" for b in bits))
    tb = workdir / "tb.v"
    tb.write_text(f"""`timescale 1ps / 1ps
module tb;
    reg a;
    wire y;
    reg vec [0:{len(bits) - 1}];
    integer k;
    {cell} dut (.{out_pin}(y), .{in_pin}(a));
    initial begin
        $readmemb("{vec.resolve()}", vec);
        for (k = 0; k < {len(bits)}; k = k + 1) begin
            a = vec[k];
            #{strobe_ps} $display("SAMPLE %0d %b", k, y);
            #{period_ps - strobe_ps};
        end
        $finish;
    end
endmodule
""")
    sim = workdir / "tb.vvp"
    comp = subprocess.run([iverilog, "-g2012", "-o", str(sim), str(tb), str(model)],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if comp.returncode != 0:
        raise VerilogError(f"iverilog failed on {model}: {comp.stderr.strip()[:300]}")
    run = subprocess.run([vvp, "-n", str(sim)], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    samples = [line.split()[2] for line in run.stdout.splitlines() if line.startswith("SAMPLE")]
    if len(samples) != len(bits):
        raise VerilogError(f"{cell}: the model gave {len(samples)} samples for {len(bits)} vectors")
    return [int(s) if s in "01" else -1 for s in samples]


def compile_check(models: list[Path], workdir: Path) -> None:
    """The library's Verilog compiles as a whole (every module, specify blocks included)."""
    iverilog = tech.require_tool("iverilog")
    workdir.mkdir(parents=True, exist_ok=True)
    comp = subprocess.run([iverilog, "-g2012", "-o", str(workdir / "lib.vvp")] + [str(m) for m in models],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if comp.returncode != 0:
        raise VerilogError(f"iverilog rejects the library: {comp.stderr.strip()[:300]}")
