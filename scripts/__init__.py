"""Segcal bench, table and datasheet scripts, run from the project root as python3 -m scripts.NAME."""
