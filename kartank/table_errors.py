from kartank.spice import SpiceError


class TableError(SpiceError):
    """A device table that is missing, garbled or built from other model files."""
