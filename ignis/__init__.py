"""MTCMOS standard cells for SKY130 and the acc8 macro built from them."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
