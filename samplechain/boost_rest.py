from samplechain import dc_state

FILE = "boost_rest.dat"
CONVEYORS = ("xccii0", "xccii1", "xccii2", "xccii3", "xccii4")
COLUMNS = ("conveyor", "pull", "push")


class BoostRestError(ValueError):
    pass


def read_drives(path):
    """{conveyor: {"pull": volts, "push": volts}} from the file that the ac bench writes at its operating point.

    pull is the gate drive of the pull side's rectifier diode MND (RPX - VSN) and push that of the push
    side's MPD (VDD - RX), one line for each of the five conveyors.
    """
    rows = dc_state.read_rows(path, COLUMNS, BoostRestError, "drive")
    drives = {}
    for name, (pull, push) in rows.items():
        conveyor = name.lower()
        if conveyor not in CONVEYORS:
            raise BoostRestError(f"{path}: {name} is none of {', '.join(CONVEYORS)}")
        if conveyor in drives:
            raise BoostRestError(f"{path}: a second line for {conveyor}")
        drives[conveyor] = {"pull": pull, "push": push}
    missing = [name for name in CONVEYORS if name not in drives]
    if missing:
        raise BoostRestError(f"{path}: no line for {', '.join(missing)}")
    return drives


def greatest(drives, side):
    """The conveyor whose diode on `side` has the greatest gate drive, with that drive."""
    conveyor = max(CONVEYORS, key=lambda name: drives[name][side])
    return conveyor, drives[conveyor][side]


def figures(path):
    """Greatest pull and push drive over the five conveyors, and the greater of the two."""
    drives = read_drives(path)
    pull = greatest(drives, "pull")[1]
    push = greatest(drives, "push")[1]
    return {"boost_pull_v": pull, "boost_push_v": push, "boost_rest_v": max(pull, push)}
