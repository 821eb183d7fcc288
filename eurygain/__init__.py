# ---------------------------------------------------------------- __init__.py
# eurygain models, measurements and tester procedure
