# ----------------------------------------------------------------
# model/__init__.py  error and noise model of the ormcap channel
# ----------------------------------------------------------------
"""The channel as equations, with every parameter taken from block
simulations at one corner (benches/model.py)."""


class ModelError(ValueError):
    pass


BOLTZMANN = 1.380649e-23
