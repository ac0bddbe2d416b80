# ngspice runner
import os
import stat

import pytest

from ennet import ngspice


@pytest.mark.parametrize("output, code", [
    (r"Error: on line 3 \262\377 unknown\n", 1),
    (r"f3_mhz = 1.0 \262\n", 0),
])
def test_output_that_is_not_utf8_fails_as_a_simulation_error(tmp_path, monkeypatch, output, code):
    # a stand-in for ngspice that prints bytes that are not UTF-8, as a garbled B-source can make it do
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(f"#!/bin/sh\nprintf '{output}'\nprintf 'error\\n' >&2\nexit {code}\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    bench = tmp_path / "bench.sp"
    bench.write_text("runner test\n.end\n")
    with pytest.raises(ngspice.SimulationError) as error:
        ngspice.run(bench, tmp_path / "run", figures=["f3_mhz"])
    print(f"the runner reports: {error.value}")
