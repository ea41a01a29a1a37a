"""quasibandgap error model"""
