# ----------------------------------------------------------------------------
# __init__.py  larlna support package
# ----------------------------------------------------------------------------
"""Support code of larlna, a trimmed 2 to 6 GHz LNA on IHP SG13G2."""

# Import nothing here: "from larlna.trim import trim" would shadow the
# trim module with the function of the same name.
