# One mismatch draw across the trim bench's temperatures
import os
import subprocess
from pathlib import Path

from benches import trim

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")


def run_sample(folder, seed):
    deck = folder / f"draw{seed}.sp"
    lines = [f"* draw check, seed {seed}", f".lib {MODELS}/cornerHBT.lib hbt_typ_mismatch", f".option seed={seed}",
             "I1 0 C 1u", "XQA1 C C 0 0 npn13G2 Nx=1 selft=0", "XDUT C C 0 0 npn13G2 Nx=1 selft=0", ".control"]
    for temperature in trim.TEMPERATURES:
        lines += [f"set temp = {temperature}", "op", "print @q.xqa1.qnpn13g2[area]", "reset"]
    deck.write_text("\n".join(lines + [".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:]
    return trim.draws(done.stdout)


def test_draw_is_kept_across_temperatures(tmp_path):
    first = run_sample(tmp_path, 3)
    assert len(first) == len(trim.TEMPERATURES)
    assert max(first) == min(first)
    assert first[0] != 1.0


def test_other_seed_draws_again(tmp_path):
    assert run_sample(tmp_path, 3)[0] != run_sample(tmp_path, 4)[0]
