import re

FIGURE = re.compile(r"^\w+ = \S+$")


def run_command(module, argv, capsys):
    """Exit status, figures and stderr of one CLI call."""
    try:
        module.main([str(arg) for arg in argv])
        failed = False
    except SystemExit as exit:
        failed = exit.code not in (0, None)
    out, err = capsys.readouterr()
    lines = out.splitlines()
    assert all(FIGURE.match(line) for line in lines), out
    figures = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    return failed, figures, err
