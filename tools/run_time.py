"""What the tools that write a make target's record share: their error, and the run's CPU time as
/usr/bin/time -f '%U %S' writes it."""
from pathlib import Path


class RecordError(Exception):
    pass


def read_cpu_minutes(path):
    """User plus system seconds on the file's last line, in minutes; None without a file. time puts a
    failing command's exit status on a line ahead of it."""
    if path is None:
        return None
    try:
        user, system = map(float, Path(path).read_text().splitlines()[-1].split())
    except (OSError, ValueError, IndexError):
        raise RecordError(f"{path} does not hold the user and system seconds") from None
    return (user + system) / 60
