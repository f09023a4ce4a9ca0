"""gm/ID sizing, layout and sign-off of implant sensing front ends on sky130A."""

__version__ = "0.0.1"
