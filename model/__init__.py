class ModelError(Exception):
    """A simulation, a result file or a fit of the LNA model failed."""
