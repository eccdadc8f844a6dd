"""SOAVE-STIM measurement code"""
