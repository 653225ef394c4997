#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "checks"))
from gdscheck import main


def check(path, name):
    return 1 / 0


if __name__ == "__main__":
    sys.exit(main("crashing", check))
