# ==============================================================================
# helpers.py
# Run folder copies for the tests
# ==============================================================================

import shutil


def copy_run(cases, tmp_path, name="run_rf"):
    folder = tmp_path / "tt"
    shutil.copytree(cases / name, folder)
    return folder


def replace_line(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
