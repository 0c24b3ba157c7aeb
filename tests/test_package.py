import shutil
import subprocess
import sys
import zipfile

SCRIPT = """\
import sys
import rosca
from rosca.build import build_case
assert rosca.__file__.startswith(sys.argv[1]), rosca.__file__
print(build_case(sys.argv[2], sys.argv[3])["spice"].read_text())
"""


def test_wheel_writes_netlists_without_the_source_tree(root, tmp_path):
    # Build from a copy, so that setuptools leaves nothing in the work tree. pip fetches
    # the build backend from the package registry, as make does.
    source = tmp_path / "source"
    source.mkdir()
    for name in ("pyproject.toml", "README.md"):
        shutil.copy(root / name, source)
    shutil.copytree(root / "rosca", source / "rosca",
                    ignore=shutil.ignore_patterns("__pycache__"))
    built = subprocess.run([sys.executable, "-m", "pip", "wheel", "--quiet", "--no-deps",
                            "--disable-pip-version-check", "--wheel-dir", str(tmp_path / "wheel"),
                            str(source)], capture_output=True, text=True, cwd=tmp_path)
    assert built.returncode == 0, built.stderr
    wheel, = (tmp_path / "wheel").glob("rosca-*.whl")
    unpacked = tmp_path / "unpacked"
    zipfile.ZipFile(wheel).extractall(unpacked)
    assert (unpacked / "rosca/templates/subckt.spice.j2").is_file()

    case = root / "tests/cases/primitives/nfet_w1_l015_u4.toml"
    result = subprocess.run(
        [sys.executable, "-c", SCRIPT, str(unpacked), str(case), str(tmp_path / "out")],
        capture_output=True, text=True, cwd=tmp_path, env={"PYTHONPATH": str(unpacked)})
    assert result.returncode == 0, result.stderr
    assert ".subckt nfet_w1_l015_u4 d g s vss" in result.stdout
