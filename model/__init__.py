# ---------------------------------------------------------------- __init__.py
# Tusca real-number model, parameters and trim
