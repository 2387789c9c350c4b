# ======================================================================
# model : phase-domain model of the clock synthesizer
# ======================================================================


class FitError(ValueError):
    """A fit input that is missing, garbled or out of range."""
