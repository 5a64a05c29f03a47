from cowhold.sampling import fit_sine, read_wrdata, sample_at
from cowhold.spectrum import RecordError, im3_dbc, sfdr_dbc, spectrum

__all__ = ["RecordError", "fit_sine", "im3_dbc", "read_wrdata", "sample_at", "sfdr_dbc", "spectrum"]
