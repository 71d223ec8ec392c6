# Latch floorplan and wiring

import sys
from pathlib import Path

# The planner's modules import one another by plain name, as they must under klayout, where latch.py puts this
# folder on the path and never loads the package. Imported through the package, the folder goes on the path here.
FOLDER = str(Path(__file__).resolve().parent)
if FOLDER not in sys.path:
    sys.path.insert(0, FOLDER)

from centroid import (ROW_LIMIT, WIDEST_ARRAY, arrange, array_fits, array_shape, centroid_offset,  # noqa: E402
                      dummies_needed)
from floorplan import PAIR_SLOTS, Level, _pieces, floorplan, track_width  # noqa: E402
from geometry import (BAND_OFFSETS, BAND_WIDTH, CHANNEL_MARGIN, FRAME_GAP, GATE_BAR, GRID, MOS_CLEAR,  # noqa: E402
                      MOS_GAP, RAIL, RES_CLEAR, RES_GAP, RING, SPACING, STUB_SPACE, STUB_WIDTH, SUBSTRATE, SUPPLIES,
                      THICK_OXIDE_SPACE, TIE_IMPLANT, TRACK_SPACE, TRACK_WIDTH, TRUNK_PITCH, TRUNK_WIDTH, VIA,
                      WELL_MARGIN, WELL_TIE, WIDE, Box, Drawing, Label, Placement, PlanError, Tie, box, check_spacing,
                      snap, square)
from latch_plan import around_middle, cascode_pairs, facing, latch_rows, output_pairs, pull  # noqa: E402
from row import (KINDS, PARTS, Flank, Item, Pad, Row, Stub, mos_parts, npn_parts, pack_rows, place_row,  # noqa: E402
                 res_parts, room_beside, stand_beside, stand_up, well_tie)
