"""TAMIS behavioural model"""
