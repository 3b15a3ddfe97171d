import re
from pathlib import Path

from ogleak import cli

README = (Path(__file__).resolve().parents[1] / "README.md").read_text()


def option_rows():
    return dict(re.findall(r"^\| `(--\w+) [A-Z]+` \| .+ \| (.+) \|$", README, re.M))


def test_readme_keeps_its_two_commands_and_names_make_venv():
    assert "| `make libs` |" in README and "| `make test` |" in README
    assert "`make venv`" in README


def test_readme_describes_the_lib_options_with_the_parser_defaults(monkeypatch):
    rows = option_rows()
    assert sorted(rows) == ["--out", "--workers"]
    captured = {}
    monkeypatch.setattr(cli, "command_lib", lambda arguments: captured.setdefault("out", arguments.out) and 0)
    cli.main(["lib", "--kit", "hd", "--process", "tt", "--vdd", "1.7", "--temp", "110"])
    assert rows["--out"] == f"`{captured['out']}`"
    assert "lib/KIT/" in README


def test_readme_says_where_signoff_comes_from():
    assert "/opt/signoff" in README
