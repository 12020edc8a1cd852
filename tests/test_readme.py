# ----------------------------------------------------------------------
# test_readme.py  Set-up commands of the README against CI
# ----------------------------------------------------------------------

import shlex

from conftest import REPOSITORY


def installed(lines):
    """The packages of each apt-get install line, options left out."""
    packages = []
    for line in lines:
        words = shlex.split(line, comments=True)
        if words[:2] == ["apt-get", "install"]:
            packages += [word for word in words[2:] if not word.startswith("-") and word != ">/dev/null"]
    return packages


def readme_commands():
    text = (REPOSITORY / "README.md").read_text()
    blocks = text.split("```")[1::2]
    return [line.strip() for block in blocks for line in block.splitlines() if line.strip()]


def test_the_readme_installs_what_ci_installs():
    ci = installed((REPOSITORY / ".ci" / "run").read_text().splitlines())
    assert ci
    assert sorted(installed(readme_commands())) == sorted(ci)


def test_the_readme_names_the_build_and_the_test_command():
    commands = readme_commands()
    assert commands[-2:] == ["make", "make check"]
