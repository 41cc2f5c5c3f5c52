# -----------------------------------------------------------------------------
#  test_makefile.py    Kit and flow checks and the sign-off list of make
# -----------------------------------------------------------------------------

import ast
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def dry_run(goals, tmp_path, **settings):
    """make -n with the kit and flow variables replaced; returns code and text."""
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("PDK_ROOT", "FLOW_HOME", "MAKEFLAGS", "MAKELEVEL")}
    environment.update(settings)
    done = subprocess.run(["make", "-n", "-C", str(ROOT), *goals], env=environment,
                          capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout + done.stderr


def fake_kit(tmp_path):
    (tmp_path / "kit" / "sky130A" / "libs.tech" / "magic").mkdir(parents=True)
    return str(tmp_path / "kit")


def fake_flow(tmp_path):
    (tmp_path / "flow").mkdir()
    (tmp_path / "flow" / "Makefile").write_text("all:\n")
    return str(tmp_path / "flow")


# Kit

@pytest.mark.parametrize("goals", [[], ["all"], ["netlists"], ["layout"], ["echo"],
                                   ["build/xschem/loirx_lna.spice"]])
def test_an_unset_kit_stops_make_with_its_name(goals, tmp_path):
    code, text = dry_run(goals, tmp_path)
    assert code != 0
    assert "PDK_ROOT" in text and "sky130A" in text
    assert "xschem" not in text.replace("build/xschem", "")


def test_a_kit_folder_without_sky130a_stops_make(tmp_path):
    (tmp_path / "nokit").mkdir()
    code, text = dry_run([], tmp_path, PDK_ROOT=str(tmp_path / "nokit"))
    assert code != 0
    assert "PDK_ROOT" in text and str(tmp_path / "nokit") in text


def test_tests_and_logic_need_no_kit(tmp_path):
    code, text = dry_run(["test", "rtl"], tmp_path)
    assert code == 0, text
    assert "pytest" in text


# Flow

def test_check_without_the_flow_stops_make_with_its_name(tmp_path):
    code, text = dry_run(["check"], tmp_path, PDK_ROOT=fake_kit(tmp_path))
    assert code != 0
    assert "FLOW_HOME" in text and "PDK_ROOT" not in text


def test_a_flow_folder_without_its_makefile_stops_make(tmp_path):
    code, text = dry_run(["check"], tmp_path, PDK_ROOT=fake_kit(tmp_path),
                         FLOW_HOME=str(tmp_path))
    assert code != 0
    assert "FLOW_HOME" in text


# Sign-off list

def test_check_signs_off_every_configuration_but_the_limits(tmp_path):
    code, text = dry_run(["check"], tmp_path, PDK_ROOT=fake_kit(tmp_path),
                         FLOW_HOME=fake_flow(tmp_path))
    assert code == 0, text
    listed = text.split("for config in", 1)[1].split(";", 1)[0].split()
    expected = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "signoff").glob("*.toml")
                      if not path.name.endswith(".limits.toml"))
    assert sorted(listed) == expected
    assert "signoff/loirx_col_core.toml" in listed
    assert "signoff run $config || status=1" in text


# Requirements

def test_every_package_that_the_python_imports_is_required():
    # KLayout's module comes with the KLayout install's own interpreter.
    required = {line.split("=")[0].split("<")[0].split(">")[0].strip().lower()
                for line in (ROOT / "requirements.txt").read_text().splitlines()
                if line.strip() and not line.startswith("#")}
    imported = set()
    for path in list((ROOT / "loirx").glob("*.py")) + list((ROOT / "tests").glob("*.py")):
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.Import):
                imported.update(alias.name.split(".")[0] for alias in node.names)
            elif isinstance(node, ast.ImportFrom) and node.level == 0 and node.module:
                imported.add(node.module.split(".")[0])
    local = {"loirx", "klayout", "conftest"} | {path.stem for path in (ROOT / "tests").glob("*.py")}
    missing = {name for name in imported - local - set(sys.stdlib_module_names)
               if name.lower() not in required}
    assert "matplotlib" in required
    assert missing == set()
