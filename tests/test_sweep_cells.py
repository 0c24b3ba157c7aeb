import shutil
import subprocess
import sys


def _run(root, *args):
    return subprocess.run([sys.executable, str(root / "scripts/sweep_cells.py"), *args],
                          capture_output=True, text=True)


def test_committed_cell_list_is_fresh(root):
    assert _run(root, "--check").returncode == 0


def test_a_new_case_makes_the_list_stale(root, tmp_path):
    cases = tmp_path / "cases"
    shutil.copytree(root / "tests/cases/primitives", cases)
    (cases / "nfet_w2_l015_u1.toml").write_text((cases / "nfet_w1_l015_u4.toml").read_text())
    result = _run(root, "--check", "--cases", str(cases))
    assert result.returncode == 1 and "stale" in result.stderr


def test_a_removed_case_makes_the_list_stale(root, tmp_path):
    cases = tmp_path / "cases"
    shutil.copytree(root / "tests/cases/primitives", cases)
    (cases / "nfet_w1_l015_u4.toml").unlink()
    assert _run(root, "--check", "--cases", str(cases)).returncode == 1


def test_config_without_the_generated_block_fails(root, tmp_path):
    config = tmp_path / "primitives.toml"
    config.write_text('include = "signoff/primitives.limits.toml"\n')
    result = _run(root, "--check", "--config", str(config))
    assert result.returncode == 1 and "no single generated cells block" in result.stderr


def test_writing_the_list(root, tmp_path):
    config = tmp_path / "primitives.toml"
    shutil.copy(root / "signoff/primitives.toml", config)
    cases = tmp_path / "cases"
    cases.mkdir()
    (cases / "b.toml").write_text("")
    (cases / "a.toml").write_text("")
    assert _run(root, "--config", str(config), "--cases", str(cases)).returncode == 0
    assert '    "a",\n    "b",\n]' in config.read_text()


def test_missing_config_fails(root, tmp_path):
    result = _run(root, "--check", "--config", str(tmp_path / "none.toml"))
    assert result.returncode == 1 and "cannot be read" in result.stderr


def test_no_case_files_fails(root, tmp_path):
    result = _run(root, "--check", "--cases", str(tmp_path))
    assert result.returncode != 0 and "no case files" in result.stderr
