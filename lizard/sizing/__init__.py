# Sizing equations for the front end
