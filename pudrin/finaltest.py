# ============================================================================
# finaltest.py  A part's trim at the final-test condition
# ============================================================================
from . import element

# A part is trimmed once, at final test, and carries that table over temperature and supply.
TEMP = 27.0
VDD = 1.2
FOLDER = "final_test"


def session_at_final_test(session):
    """The session's process and passives at 27 C and 1.2 V, in a subfolder of its own."""
    return session.at(session.folder / FOLDER, vdd=VDD, temp=TEMP)


def trim_at_final_test(session, step=element.progress, grid_parts=1):
    """The 32 code pairs that a part of the session's process carries, and the trim they came from."""
    return element.trim_part(session_at_final_test(session), step, grid_parts)
