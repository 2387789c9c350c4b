# ======================================================================
# corner.py : one corner's settings from the limits file
# ======================================================================

import argparse
import sys
import tomllib

KEYS = ("process", "vdd", "temp", "res_scale", "cap_scale", "wire_scale")


class CornerError(Exception):
    pass


def settings(text, name):
    """Process, supply, temperature and params of the named corner."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"cannot read the limits file: {error}") from None
    rows = [row for row in data.get("corner", []) if row.get("name") == name]
    if len(rows) != 1:
        raise CornerError(f"{len(rows)} corners named '{name}' in the limits file")
    row = rows[0]
    values = {key: row.get(key) for key in ("process", "vdd", "temp")}
    values.update({key: row.get("params", {}).get(key) for key in KEYS[3:]})
    missing = [key for key, value in values.items() if value is None]
    if missing:
        raise CornerError(f"corner '{name}' gives no {', '.join(missing)}")
    for key in KEYS[1:]:
        if not isinstance(values[key], (int, float)) or isinstance(values[key], bool):
            raise CornerError(f"corner '{name}': {key} is not a number")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.corner",
                                     description="a corner's settings as 'key value' pairs")
    parser.add_argument("--limits", required=True)
    parser.add_argument("--corner", required=True)
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.limits) as file:
            values = settings(file.read(), arguments.corner)
    except (OSError, CornerError) as error:
        print(f"corner: {error}", file=sys.stderr)
        return 1
    print(" ".join(f"{key} {values[key]}" for key in KEYS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
