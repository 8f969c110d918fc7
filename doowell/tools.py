"""Programs that the benches run, found on PATH."""
import shutil


def tool(name, error):
    """The path of a program on PATH; error is raised when it is missing."""
    path = shutil.which(name)
    if path is None:
        raise error(f"{name} is not on PATH")
    return path
