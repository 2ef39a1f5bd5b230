# Measurements on breve-loop code records
