from .nodal import (cutoff_hz, dc_gain_db, gain_db, nodal_system, offset_sigma_mv, output_noise_density,
                    output_noise_uv, response, thd_dbc, transconductance)
from .parameters import (CELL_FIELDS, INPUT, LADDER, Cell, CellParameters, FilterParameters, Topology,
                         load_parameters, save_parameters)
