"""Statistical eye of the Ranzel link"""
