#!/usr/bin/env python3
import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
from keabench import main
from noise_est import estimate


def body():
    vn, details, runs = estimate("noise")
    figures = {"vn_rms_mv": vn}
    figures.update(details)
    return figures, runs


main(body)
