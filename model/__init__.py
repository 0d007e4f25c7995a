# Tokap Python model
