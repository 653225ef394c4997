#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "checks"))
from gdscheck import main
from thick_oxide import judge, read_report


# Judges a report database that is already written, without running the deck.
def check(path, name):
    return judge(read_report(path), name, True)


if __name__ == "__main__":
    sys.exit(main("thick_oxide", check))
