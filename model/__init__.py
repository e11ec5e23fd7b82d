# ---------------------------------------------------------------- __init__.py
# Tusca measurement and trim arithmetic
