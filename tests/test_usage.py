import subprocess
import sys

from usage import cpu_seconds

CHILD = "import time\nx = 0\nfor i in range(3_000_000):\n    x += i\nprint(time.process_time())"


def test_cpu_counts_a_waited_child():
    before = cpu_seconds()
    child = float(subprocess.run([sys.executable, "-c", CHILD], capture_output=True, text=True, check=True).stdout)
    assert child > 0
    assert cpu_seconds() - before >= child


def test_cpu_counts_this_process():
    before = cpu_seconds()
    total = sum(i * i for i in range(2_000_000))
    assert total > 0 and cpu_seconds() > before
